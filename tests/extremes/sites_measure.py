"""Both-order tests of flow/measure.py's picks: the worst of repeated measurements of one arc's table point
(_put, every NLDM table of the characterization JSON) and clk_to_q's worst delay and transition over arcs that
differ only in the side inputs' state (the clock-to-Q columns of the pulse report); the constraint sweeps' nominal
delay (at the largest offset) and their least passing offset (the setup, hold and minimum pulse width the Liberty
holds)."""
from common import Miss, both_orders, site


@site("measure_table_point_worst", "measure.py", r"g\[j\]\[k\] = v if g\[j\]\[k\] is None else max\(g\[j\]\[k\], v\)")
def table_point_worst():
    import measure

    def pick(values):
        g = measure._grid(2, 3)
        for v in values:                     # three measurements of one arc at one table point
            measure._put(g, 1, 2, v)
        if any(x is not None for r, row in enumerate(g) for c, x in enumerate(row) if (r, c) != (1, 2)):
            raise Miss("_put wrote outside its point: %r" % g)
        return g[1][2]
    return both_orders([212e-12, 487e-12, 305e-12], pick, 487e-12, "one arc's table point measured three times (s)")


def clock_arc(from_dir, to_dir, when, delay, transition):
    """a CLK -> Q arc at one point, as arc_point gives it"""
    return {"from": "CLK", "to": "Q", "kind": "edge", "from_dir": from_dir, "to_dir": to_dir, "when": when,
            "delay": delay, "transition": transition, "energy": 3e-15}


# Three side-input states of the rising clock edge to Q rise (the largest delay and the largest transition in
# different states) and one arc of Q fall, which shares with none.
RISE_STATES = [clock_arc("rise", "rise", {"S": 0, "R": 0}, 180e-12, 75e-12),
               clock_arc("rise", "rise", {"S": 0, "R": 1}, 240e-12, 48e-12),
               clock_arc("rise", "rise", {"S": 1, "R": 0}, 205e-12, 61e-12)]
Q_FALL = clock_arc("rise", "fall", {}, 150e-12, 40e-12)


def clk_to_q_rise(arcs):
    import measure
    got = measure.clk_to_q_of_arcs(arcs)
    if sorted(got) != ["rise->fall", "rise->rise"] or got["rise->fall"] != {"delay": 150e-12, "transition": 40e-12}:
        raise Miss("clk_to_q's entries: %r" % got)
    return got["rise->rise"]


@site("measure_clk_to_q_worst_delay", "measure.py", r"d = max\(d, res\[key\]\[0\]\)")
def clk_to_q_worst_delay():
    return both_orders([Q_FALL] + RISE_STATES, lambda arcs: clk_to_q_rise(arcs)["delay"], 240e-12,
                       "clk_to_q rise->rise delay over three side-input states (s)")


@site("measure_clk_to_q_worst_transition", "measure.py", r"tr = max\(tr, res\[key\]\[1\]\)")
def clk_to_q_worst_transition():
    return both_orders([Q_FALL] + RISE_STATES, lambda arcs: clk_to_q_rise(arcs)["transition"], 75e-12,
                       "clk_to_q rise->rise transition over three side-input states (s)")


@site("measure_nominal_largest_offset", "measure.py", r"return max\(trials\)")
def nominal_largest_offset():
    import measure
    trials = [(0.1e-9, None), (0.5e-9, 201e-12), (0.3e-9, 230e-12), (0.2e-9, 264e-12)]
    return both_orders(trials, measure.largest_offset, (0.5e-9, 201e-12),
                       "the trial (offset s, delay s) the nominal delay is taken from")


@site("measure_least_passing_offset", "measure.py")     # a search over sorted trials: no min/max call to lint
def least_passing_offset():
    import measure
    lim = 1.1 * 200e-12                       # PUSHOUT x a nominal delay of 200 ps
    # no capture at 0.1 ns, too slow at 0.2 ns, a pass at 0.3 ns that a failure at 0.4 ns does not count: the least
    # offset above which every trial passes is 0.5 ns, its failing neighbour 0.4 ns
    trials = [(0.1e-9, None), (0.2e-9, 300e-12), (0.3e-9, 210e-12), (0.4e-9, 230e-12), (0.5e-9, 219e-12),
              (0.6e-9, 200e-12)]
    a = both_orders(trials, lambda t: measure.passing_bracket(t, lim), (0.4e-9, 0.5e-9),
                    "the bracket (last failing, least passing offset, s) of a setup sweep")
    every = [(0.2e-9, 215e-12), (0.6e-9, 200e-12), (0.4e-9, 205e-12)]
    b = both_orders(every, lambda t: measure.passing_bracket(t, lim), (None, 0.2e-9),
                    "the bracket of a sweep that passes at every offset")
    return a + "; " + b
