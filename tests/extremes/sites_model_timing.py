"""Both-order test of flow/model_timing.py's pick: the input change an output change is timed from (the latest
one, as Icarus times a specify path), which gives the delay the models' timing check judges."""
from common import both_orders, site


@site("model_timing_latest_source", "model_timing.py", r"return max\(seen\)")
def latest_source():
    import model_timing
    # a latch's Q rises 150 ps after D rose, 1150 ps after P rose: the delay is D's (the later change), in whichever
    # order the Liberty lists the two arcs
    arcs = [("P", "^", "Q", "^"), ("D", "^", "Q", "^")]
    changes = [(0, "D", "0"), (0, "P", "0"), (0, "Q", "0"), (1000, "P", "1"), (2000, "D", "1"), (2150, "Q", "1")]

    def pick(xs):
        got, lost = model_timing.measured_delays(changes, ["D", "P"], ["Q"], dict.fromkeys(xs))
        return got, lost
    return both_orders(arcs, pick, ({("D", "^", "Q", "^"): [150]}, []), "the change a delay is timed from")
