"""Both-order tests of flow/lib_resim.py's picks, the simulated values check (b) holds the Liberty to: a delay or
transition entry is the worst of the events that share its table (arc_entries, on stimulus events of the product's
own table_sequence and an output wave drawn by hand), a latch's or flip-flop's min_pulse_width the larger of the
widths that capture 1 and 0 (constraint_entries merging two brackets, on trial waves drawn by hand), and the ends of
a constraint's tolerance band (band) the trials are placed at."""
from common import Miss, both_orders, site

TH = {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8, "derate": 1.0}     # the kit's thresholds, fractions
VDD = 1.8


def pwl_wave(t_end, start, ramps):
    """(times, values) of a piecewise-linear wave from `start` (0/1) to t_end: ramps [(t50, 20-80 % time, new
    level)] in time order, each linear and centred on its 50 % point"""
    ts, vs = [0.0], [start * VDD]
    for t50, tr, level in ramps:
        half = tr / (TH["upper"] - TH["lower"]) / 2
        if t50 - half <= ts[-1]:
            raise SystemExit("tests/extremes: a drawn ramp at %.3f ns overlaps the one before" % (t50 * 1e9))
        ts += [t50 - half, t50 + half]
        vs += [vs[-1], level * VDD]
    ts.append(t_end)
    vs.append(vs[-1])
    return ts, vs


# ---- arc_entries: the worst of the events that share a table --------------------------------------------------------
XNOR_LIB = """library ("fixture") {
  cell ("fixture_xnor2_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("Y") {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
%s
      }
    }
  }
}
""" % "\n".join("""        %s ("del_1_7_7") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("0.1, 0.1", "0.1, 0.1");
        }""" % e for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))

# Y = !(A^B): Y rises after A falls with B=0 and after A rises with B=1 (one cell_rise table of the group A -> Y),
# likewise Y falls; per output edge the larger delay and the larger transition come from different events.
# (output edge, delay s, transition s), assigned in turn to the events of A that move Y that way
SHARED = [("rise", 120e-12, 55e-12), ("rise", 140e-12, 47e-12), ("fall", 110e-12, 31e-12), ("fall", 95e-12, 35e-12)]
OTHER = (100e-12, 40e-12)        # every other event that moves Y (B's, the set-up edges): delay, transition


def shared_entries(arcs):
    """arc_entries of Y on table_sequence's events of the xnor, Y drawn with the `arcs` delays and transitions:
    {entry of the A -> Y group: its value in ps, rounded to 0.001 ps}"""
    import lib_check, lib_resim
    cellg = lib_check.cells_of(lib_check.parse(XNOR_LIB))["fixture_xnor2_1"]
    roles = lib_resim.Roles({"lib_class": "combinational", "inputs": "A B", "outputs": "Y"}, cellg)
    slew, loads = 0.1e-9, {"Y": 5e-15}
    s = lib_resim.table_sequence(roles, slew, TH)
    todo = {d: [a for a in arcs if a[0] == d] for d in ("rise", "fall")}
    ramps = []
    for ev in s.events:
        if ev["after"]["Y"] == ev["before"]["Y"]:
            continue
        d = "rise" if ev["after"]["Y"] else "fall"
        if ev["pin"] == "A" and ev["role"] == "arc":
            if not todo[d]:
                raise SystemExit("tests/extremes: table_sequence moves Y %s by A more often than the fixture has "
                                 "arcs for" % d)
            delay, tr = todo[d].pop(0)[1:]
        else:
            delay, tr = OTHER
        ramps.append((ev["t50"] + delay, tr, ev["after"]["Y"]))
    if any(todo.values()):
        raise SystemExit("tests/extremes: table_sequence moves Y by A fewer times than the fixture has arcs")
    t, v = pwl_wave(s.t, 1, ramps)                    # all inputs 0 at the start: Y = 1

    def wave(name):
        if name != "v(y_t_y)":
            raise Miss("arc_entries asked for the wave %s (only the output v(y_t_y) is drawn)" % name)
        return lib_resim.Wave(t, v)
    got = lib_resim.arc_entries(s, wave, "t_y", "Y", roles, lib_resim.pin_groups(cellg), TH, VDD, slew, loads,
                                [0.0] * len(s.events))
    out = {}
    for e in got:
        if e["group"] != "timing/A/combinational" or e["entry"] in out:
            raise Miss("arc_entries gave an entry of no table, or one twice: %r" % e)
        out[e["entry"]] = round(e["sim"] * 1e12, 3)
    return out


@site("lib_resim_arc_worst", "lib_resim.py", r'"point": \[slew \* 1e9, loads\[o\] \* 1e12\], "sim": max\(xs\)')
def arc_worst():
    return both_orders(SHARED, shared_entries, {"cell_rise": 140.0, "cell_fall": 110.0, "rise_transition": 55.0,
                                                "fall_transition": 35.0},
                       "the A -> Y delays and transitions (ps) of two events per output edge")


# ---- constraint_entries: a pulse width is the larger of capturing 1 and 0 ----------------------------------------
MPW = ("CLK", "timing/CLK/min_pulse_width", "rise_constraint", "mpw", None, 1, 0.01, 0.01, 0.2)   # constraint_items'
LO, HI = 182e-12, 222e-12            # the band's ends (s): the offsets of the lower and upper trials
NOMINAL_X = 1.7e-9
SLOT = 4e-9                          # each trial in a slot of its own: t_from, t_ref 0.5 ns later, t_end 3 ns later


def trials(v, lower, upper, nominal=200e-12):
    """the three trials (nominal, lower, upper) of one captured value v: the delay each shows (s; None: no capture)"""
    return (v, (("nominal", NOMINAL_X, nominal), ("lower", LO, lower), ("upper", HI, upper)))


def mpw_bracket(groups):
    """constraint_entries on the plan of `groups` (one per captured value, in that order) and Q drawn as their
    delays say: the merged bracket of the entry (s)"""
    import lib_resim
    rows, ramps, level = [], [], None
    n = 0
    for v, ts in sorted(groups, key=lambda g: -g[0]):           # the slots in one fixed order, whatever the plan's
        for role, x, dl in ts:
            t_from = 1e-9 + n * SLOT
            t_ref, t_end = t_from + 0.5e-9, t_from + 3e-9
            if level is None:
                level = 1 - v
            elif level != 1 - v:                                 # back to the value the trial does not capture
                ramps.append((t_from - 0.5e-9, 30e-12, 1 - v))
            if dl is not None:
                ramps.append((t_ref + dl, 30e-12, v))
            level = v if dl is not None else 1 - v
            rows.append(((MPW, v, role, x, t_ref, "Q", v, None, t_from, t_end), v))
            n += 1
    start = 1 - sorted(groups, key=lambda g: -g[0])[0][0]
    t, q = pwl_wave(1e-9 + n * SLOT, start, ramps)
    plan = [r for v, ts in groups for r, rv in rows if rv == v]   # the plan in the order of `groups`
    got = lib_resim.constraint_entries(plan, {"time": t, "v(q_k)": q}, VDD, TH)
    if len(got) != 1 or got[0]["entry"] != "rise_constraint" or got[0]["point"] != [0.01, 0.01]:
        raise Miss("constraint_entries gave %r, not the one entry" % got)
    return tuple(got[0]["bracket"])


@site("lib_resim_mpw_larger", "lib_resim.py", r"a = a0 if a is None else a if a0 is None else max\(a, a0\)",
      r"b = None if b is None or b0 is None else max\(b, b0\)")
def mpw_larger():
    # capturing 1: the lower trial does not capture, the upper one passes (the width in (LO, HI]); capturing 0: too
    # slow at the upper end too (the width above HI): the pulse width lies above HI
    a = both_orders([trials(1, None, 210e-12), trials(0, None, 300e-12)], mpw_bracket, (HI, None),
                    "the bracket (s) of a pulse width inside the band for 1, above it for 0")
    # capturing 1: in (LO, HI]; capturing 0: passes at both ends (at most LO): the pulse width lies in (LO, HI]
    b = both_orders([trials(1, 300e-12, 210e-12), trials(0, 205e-12, 210e-12)], mpw_bracket, (LO, HI),
                    "the bracket (s) of a pulse width inside the band for 1, below it for 0")
    return a + "; " + b


# ---- band: the ends of a constraint's tolerance band -----------------------------------------------------------------
@site("lib_resim_band_ends", "lib_resim.py", r"lo, hi = min\(xs\) \+ 1e-14, max\(xs\) - 1e-14")
def band_ends():
    import lib_check, lib_resim
    if lib_check.TOLERANCE["constraint"] != (0.10, 0.0):
        raise SystemExit("tests/extremes: the band's expected ends assume a constraint tolerance of 10 %% and no "
                         "floor, lib_check.TOLERANCE holds %r" % (lib_check.TOLERANCE["constraint"],))
    # band lists its candidate ends lib_v/1.1 and lib_v/0.9 low-first for a positive value and high-first for a
    # negative one (a setup or hold may be either): the two orders the pick sees.  Ends 0.01 ps inward.
    pick = lambda vs: {round(v * 1e12, 3): tuple(round(x * 1e12, 3) for x in lib_resim.band(v)) for v in vs}
    return both_orders([200e-12, -150e-12], pick, {200.0: (181.828, 222.212), -150.0: (-166.657, -136.374)},
                       "the band's ends (ps) of a positive and a negative Liberty value")
