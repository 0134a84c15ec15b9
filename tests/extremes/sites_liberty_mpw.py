"""Both-order test of flow/liberty.py's minimum pulse width: the larger of the widths that capture a 0 and a 1."""
from common import both_orders, site


@site("liberty_widest_pulse", "liberty.py", r"return max\(pts\[k\]\[\"value\"\] for k in")
def widest_pulse():
    import liberty
    # the capture of a 0 needs the wider pulse at clock slew 0, the capture of a 1 at clock slew 1
    pts = [("mpw_high_0_0_0", 86.1e-12), ("mpw_high_1_0_0", 73.3e-12), ("mpw_high_0_0_1", 120.0e-12),
           ("mpw_high_1_0_1", 131.5e-12)]
    pick = lambda items: [liberty.widest_pulse({k: {"value": v} for k, v in items}, "high", jc) for jc in (0, 1)]
    return both_orders(pts, pick, [86.1e-12, 131.5e-12], "min_pulse_width at clock slews 0 and 1 (s)")
