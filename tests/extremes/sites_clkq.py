"""Both-order test of flow/clkq.py's pick: the slowest CLK->Q arc of the flip-flop and of the kit's dfxtp_1, whose
ratio the CLK->Q gate judges."""
import re

from common import Miss, both_orders, site

CELL, KIT = "rebank_detff_1", "sky130_fd_sc_hd__dfxtp_1"


@site("clkq_slowest_arc", "clkq.py", r"worst = \{c: max\(\(v, k\) for k, v in res\[c\]\[2\]\.items\(\)")
def slowest_arc():
    import clkq
    # tests/cases/gates/clkq/ratio_1p21.txt's values, each cell's slowest arc first and fastest last: the slowest
    # arcs are 1.21 x the kit's (FAIL), the fastest 560 / 470 = 1.19 x (a PASS the gate must not give)
    arcs = [(CELL, "tp_clk_q_rise_fall", 605e-12), (CELL, "tp_clk_q_fall_fall", 590e-12),
            (CELL, "tp_clk_q_rise_rise", 580e-12), (CELL, "tp_clk_q_fall_rise", 560e-12),
            (KIT, "tp_clk_q_rise_fall", 500e-12), (KIT, "tp_clk_q_rise_rise", 470e-12)]

    def pick(xs):
        res = {}                                   # as clkq.read_measured returns a fixture
        for cell, name, v in xs:
            res.setdefault(cell, (True, "measured in a fixture", {}))[2][name] = v
        line = clkq.verdict(CELL, "ss", 1.2, res)[1]
        m = re.search(r" (PASS|FAIL) (worst=.* ratio=[0-9.]+) ", line)
        if not m:
            raise Miss("clkq.verdict's line has no worst/kit/ratio: %r" % line)
        return m.group(1) + " " + m.group(2)
    return both_orders(arcs, pick, "FAIL worst=605ps (rise_fall) kit=500ps (rise_fall) ratio=1.210",
                       "the CLK->Q gate's slowest arcs")
