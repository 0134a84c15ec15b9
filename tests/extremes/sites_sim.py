"""Both-order test of flow/sim.py's pick: the worst delay and output slew over the walk edges of an arc, written to
result.txt (read by reports/inv.md and the datasheets' bench tables)."""
from common import both_orders, site

PS = 1e-12


@site("sim_worst_edge", "sim.py", r"worst\[key\] = max\(worst\.get\(key, -1e99\), v\)")
def worst_edge():
    import sim
    # a two-input walk: (tag, input, output, output edge, delay ps, slew ps), tags as build_deck names them (the
    # walk step last); each arc measured at two edges, the slower one at an end of the list
    edges = [("A_Y_fall5", "A", "Y", "fall", 38.0, 25.0), ("A_Y_rise2", "A", "Y", "rise", 52.0, 60.0),
             ("B_Y_fall3", "B", "Y", "fall", 35.0, 29.0), ("B_Y_rise4", "B", "Y", "rise", 58.0, 63.0),
             ("A_Y_rise6", "A", "Y", "rise", 47.0, 66.0), ("B_Y_fall7", "B", "Y", "fall", 33.0, 24.0),
             ("B_Y_rise8", "B", "Y", "rise", 54.0, 57.0), ("A_Y_fall1", "A", "Y", "fall", 31.0, 22.0)]

    def pick(xs):
        arcs = [(tag, i, o, d) for tag, i, o, d, _, _ in xs]
        meas = {}                                  # the .meas values as run_corner reads them from the log
        for tag, _, _, _, tp, sl in xs:
            meas[("tp_" + tag).lower()] = tp * PS
            meas[("sl_" + tag).lower()] = sl * PS
        return {k: round(v / PS, 3) for k, v in sim.worst_over_edges(arcs, meas).items()}
    want = {"tp_A_Y_fall": 38.0, "tp_A_Y_rise": 52.0, "tp_B_Y_fall": 35.0, "tp_B_Y_rise": 58.0,
            "slew_Y_fall": 29.0, "slew_Y_rise": 66.0}
    return both_orders(edges, pick, want, "the worst delay and slew of each arc over its edges (ps)")
