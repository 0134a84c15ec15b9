"""Both-order test of flow/power_check.py's pick: the power check's tolerance, the larger of the relative band
(10 % of the circuit's figure) and the 1 fJ floor."""
from common import both_orders, site


@site("power_check_tolerance", "power_check.py", r"off = not abs\(sta - sim\) <= max\(REL \* abs\(sim\), FLOOR\)")
def tolerance():
    import power_check
    # toggle: 166 fJ, the band (16.6 fJ) the larger; idle: 2 fJ, the floor (1 fJ) the larger.  Each off by less
    # than its larger bound and more than its smaller one: inside the tolerance, in either order of the two
    inside = [("toggle", (180.0e-15, 166.0e-15)), ("idle", (2.9e-15, 2.0e-15))]
    pick = lambda items: power_check.verdict("fixture", "tt", dict(items), [a for a, _ in items])[0]
    return both_orders(inside, pick, True, "a toggle 8.4 % off (band 16.6 fJ) and an idle 0.9 fJ off (floor 1 fJ) pass")
