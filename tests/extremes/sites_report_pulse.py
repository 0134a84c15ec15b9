"""Both-order tests of flow/report_pulse.py's picks on reports/pulse.md: CLK->Q after a clock edge (the slower Q
direction), setup and hold (each the larger of the two D directions), the CLK->Q that the clkq_limit goal judges
(the slower clock edge) and the smallest pulse margin of the generator+latch pairs."""
import os

from common import both_orders, scratch, site

PS = 1e-12


def clkq_result(arcs):
    """measure_all's result for the CLK->Q picks: arcs [(clock edge->Q direction, delay ps)] as measure.clk_to_q
    keys them"""
    return {"clkq": {k: {"delay": d * PS, "transition": 60 * PS} for k, d in arcs}}


def in_ps(x):
    return None if x is None else round(x / PS, 3)


@site("report_pulse_edge_q", "report_pulse.py", r"return max\(v\) if v else None")
def edge_q():
    import report_pulse
    # a double-edge flip-flop at ss; each edge's fastest arc sits at one end of the list, its slowest at the other;
    # the fall edge's arcs are slower than either rise arc, so a pick that ignores the edge is caught too
    arcs = [("rise->fall", 402.0), ("fall->rise", 607.0), ("fall->fall", 655.0), ("rise->rise", 456.0)]
    a = both_orders(arcs, lambda xs: in_ps(report_pulse.edge_q(clkq_result(xs), "rise")), 456.0,
                    "CLK rise->Q, the slower Q direction (ps)")
    b = both_orders(arcs, lambda xs: in_ps(report_pulse.edge_q(clkq_result(xs), "fall")), 655.0,
                    "CLK fall->Q, the slower Q direction (ps)")
    return a + "; " + b


def constraints(values, kind):
    """measure_all's result for cons: the rise clock edge's `kind` (setup|hold) for D rise and D fall from values;
    the fall edge and the other kind larger still, so a pick that reads them is caught too"""
    other = "hold" if kind == "setup" else "setup"
    sh = {"%s_rise_Drise" % kind: values[0] * PS, "%s_rise_Dfall" % kind: values[1] * PS,
          "%s_fall_Drise" % kind: 2400 * PS, "%s_fall_Dfall" % kind: 2500 * PS,
          "%s_rise_Drise" % other: 3000 * PS, "%s_rise_Dfall" % other: 3100 * PS}
    return {"sh": sh}


@site("report_pulse_setup", "report_pulse.py", r"setup = max\(s\) if s else None")
def setup():
    import report_pulse
    pick = lambda xs: in_ps(report_pulse.cons(constraints(xs, "setup"), "rise")[0])
    # a double-edge flip-flop's setup is negative: the larger is the one nearer zero
    return both_orders([-192.0, -367.0], pick, -192.0, "setup at the rise edge, the larger D direction (ps)")


@site("report_pulse_hold", "report_pulse.py", r"hold = max\(h\) if h else None")
def hold():
    import report_pulse
    pick = lambda xs: in_ps(report_pulse.cons(constraints(xs, "hold"), "rise")[1])
    a = both_orders([1034.0, 1185.0], pick, 1185.0, "hold at the rise edge, the larger D direction (ps)")
    # a latch's hold is negative: the larger is the one nearer zero
    b = both_orders([-88.0, -69.0], pick, -69.0, "a negative hold, the larger D direction (ps)")
    return a + "; " + b


@site("report_pulse_goal_clkq", "report_pulse.py",
      r"return max\(x for x in \(edge_q\(r, \"rise\"\), edge_q\(r, \"fall\"\)\) if x is not None\)")
def goal_clkq():
    import report_pulse
    # the two clock edges' arcs: the first item is the rise edge's, the second the fall edge's
    edges = [[("rise", 456.0), ("fall", 402.0)], [("rise", 607.0), ("fall", 580.0)]]
    pick = lambda xs: in_ps(report_pulse.slower_edge_q(clkq_result(
        [("%s->%s" % (edge, q), d) for edge, arcs in zip(("rise", "fall"), xs) for q, d in arcs])))
    return both_orders(edges, pick, 607.0, "the CLK->Q the clkq_limit goal judges, the slower clock edge (ps)")


PAIRS = ["rebank_dpgen_1__rebank_plat_1", "rebank_dpgen_1__rebank_plat_2", "rebank_dpgen_2__rebank_plat_2"]


def margin_files(margins):
    """one `make margin-check` output per pair (build/margin/pairs/<pair>.txt), the i-th pair with the i-th
    (min_margin ps, PULSE WORST row); returns their paths"""
    d = scratch()
    paths = []
    for pair, (margin, row) in zip(PAIRS, margins):
        p = os.path.join(d, pair + ".txt")
        with open(p, "w") as f:
            f.write("PULSE WORST %s\n" % row)
            f.write("PULSE LOWEST-RATIO tt 27C 1.80V rated-load CLK rise edge (CLK slew 50 ps): pw=600ps cap=220ps "
                    "margin=380ps ratio=2.73\n")
            f.write("PULSE VERDICT %s points=45 rows=360 failing=%d min_margin=%.0fps min_ratio=2.67 table=%s.tsv\n"
                    % ("PASS" if margin > 0 else "FAIL", margin <= 0, margin, pair))
        paths.append(p)
    return paths


@site("report_pulse_smallest_margin", "report_pulse.py")          # a comparison in margin_section's loop
def smallest_margin():
    import report_pulse
    rows = [(-12.0, "ss 125C 1.60V rated-load CLK fall edge (CLK slew 200 ps): pw=310ps cap=322ps margin=-12ps "
                    "ratio=0.96"),
            (211.0, "ff -40C 1.95V rated-load CLK fall edge (CLK slew 50 ps): pw=338ps cap=127ps margin=211ps "
                    "ratio=2.67"),
            (297.0, "ff -40C 1.95V rated-load CLK rise edge (CLK slew 50 ps): pw=397ps cap=99ps margin=297ps "
                    "ratio=4.00")]

    def pick(xs):
        worst = report_pulse.margin_section(margin_files(xs))[1]
        return worst[0], worst[2]
    return both_orders(rows, pick, (-12.0, "PULSE WORST " + rows[0][1]),
                       "the smallest pulse margin of the pairs (ps, its worst row)")
