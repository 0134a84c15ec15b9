"""Both-order test of flow/pin_access.py's pick: the pin with the fewest access points, named in the pin-access
check's PASS line."""
from common import both_orders, site


@site("pin_access_fewest", "pin_access.py", r"pin = min\(counts, key=counts\.get\)")
def fewest():
    import pin_access
    # access points per pin (PINACCESS_PIN), the fewest first and the most last
    counts = [("Y", 32), ("B", 44), ("A", 60)]
    return both_orders(counts, lambda xs: pin_access.fewest_access(dict(xs)), (32, "Y"),
                       "the pin with the fewest access points (count, pin)")
