"""Both-order tests of flow/pulse.py's picks: a pulse is good only if its least slew measurement is positive; the
table's slower slew of P and of PB; per grid point the worst row, the narrowest pulse and the widest capture of each
CLK edge (the PULSE line); per pair the worst row (PULSE WORST, VERDICT min_margin), the lowest-ratio row, the
pulse-width range and the smallest ratio (VERDICT, SWEEP); and the extremes ngspice measures for the flags: P's
peak and PB's trough in the edge's window (runt) and P's peak after the pulse (extra pulse).

The grid points are built as parse_log gives them (generator measurements and capture results per harness), so
every test runs pulse.py's own gen_values, evaluate and report on them."""
import contextlib, io, os, re, subprocess, types

from common import both_orders, scratch, site

VDD = 1.80
HARNESSES = ["r01", "r02", "r11", "r12", "l01", "l02", "l11", "l12"]     # condition + CLK edge (1 rise, 2 fall)
NO_PULSE = None                                                           # a harness whose generator gave no pulse


def conds():
    """the four conditions of a dpgen rated for 2 latches + 2 fF and a 200 ps CLK slew"""
    import pulse
    return pulse.conditions(2, 2e-15, 200e-12)


def harness(k, pw_ps, cap_ps, vdd, **gen):
    """generator measurements and capture result of harness k: a clean pulse of pw_ps 100 ps after the CLK edge
    (PB leading P by 10 ps at both ends, 20-80 % slews 38-45 ps), capturing down to cap_ps; `gen` overrides raw
    measurements (seconds, volts)"""
    import pulse
    ws, we = pulse.WINDOWS[int(k[-1])]
    tc = ws + 0.25e-9
    tpr = tc + 100e-12
    tpf = tpr + pw_ps * 1e-12
    G = {"tc": tc, "tpr": tpr, "tpf": tpf, "tbf": tpr - 10e-12, "tbr": tpf - 10e-12, "spr": 40e-12, "spf": 45e-12,
         "sbf": 38e-12, "sbr": 42e-12, "pmax": vdd, "bmin": 0.0, "p0": 0.0, "pend": 0.0, "bend": vdd, "pq": 0.02}
    G.update(gen)
    return ({"%s_%s" % (x, k): v for x, v in G.items()},
            {"cap": cap_ps * 1e-12, "lo": 0.875 * cap_ps * 1e-12, "okpw": 1.0, "ok125": 1.0})


def point(temp, vdd, figures):
    """a grid point as parse_log gives it; figures {harness: (pw_ps, cap_ps[, raw overrides]) or NO_PULSE}; a
    harness not named gets a comfortable pulse (600-775 ps, captured down to 180-215 ps: ratio above 3)"""
    import pulse
    pt = {"temp": float(temp), "vdd": vdd, "gen": {}, "cap": {}}
    for i, k in enumerate(HARNESSES):
        f = figures.get(k, (600.0 + 25 * i, 180.0 + 5 * i))
        if f is NO_PULSE:           # nothing crossed half supply in the window: every timing is the sentinel
            f = (500.0, 200.0, {x: pulse.SENT for x in ("tpr", "tpf", "tbf", "tbr", "spr", "spf", "sbf", "sbr")})
        gen, cap = harness(k, f[0], f[1], vdd, **(f[2] if len(f) > 2 else {}))
        pt["gen"].update(gen)
        pt["cap"][k] = cap
    return pt


def row_of(rows, k):
    """the evaluate() row of harness k"""
    return next(r for r in rows if r["cond"] == k[:2] and r["edge"] == ("rise" if k[-1] == "1" else "fall"))


# ---------------------------------------------------------------- the generator's measurements
@site("pulse_gen_slews_positive", "pulse.py", r'and min\(G\[x\] for x in \("spr", "spf", "sbf", "sbr"\)\) > 0')
def gen_slews_positive():
    import pulse
    # a slew measurement that failed leaves the sentinel: the pulse must not count, however good the other three
    good = lambda xs: pulse.gen_values(point(27, VDD, {"r01": (500.0, 200.0, dict(zip(("spr", "spf", "sbf", "sbr"), xs)))}),
                                       "r01")[1]
    a = both_orders([40e-12, pulse.SENT, 38e-12, 42e-12], good, False,
                    "a pulse with one failed 20-80 % slew (spr, spf, sbf, sbr) counts as good")
    b = both_orders([40e-12, 45e-12, 38e-12, 42e-12], good, True, "a pulse with all four slews measured counts as good")
    return a + "; " + b


def slew_column(key, names):
    import pulse
    column = lambda xs: "%.2f" % row_of(pulse.evaluate("tt", point(27, VDD, {"r01": (500.0, 200.0, dict(zip(names, xs)))}),
                                                       conds()), "r01")[key]
    return both_orders([40e-12, 65e-12], column, "65.00", "the table's %s of a pulse whose %s and %s are 40 and 65 ps"
                       % (key, names[0], names[1]))


@site("pulse_slew_p", "pulse.py", r'"slew_p_ps": max\(G\["spr"\], G\["spf"\]\)')
def slew_p():
    return slew_column("slew_p_ps", ("spr", "spf"))


@site("pulse_slew_pb", "pulse.py", r'"slew_pb_ps": max\(G\["sbr"\], G\["sbf"\]\)')
def slew_pb():
    return slew_column("slew_pb_ps", ("sbr", "sbf"))


# ---------------------------------------------------------------- a grid point's PULSE line
def pulse_line(pt, rows, field):
    """one field (pw=, cap=, margin= ... the FAIL tail) of the point's PULSE line"""
    import pulse
    line = pulse.point_line("", "tt", pt, rows)
    return line[line.index(field):] if field == "margin=" else next(t for t in line.split() if t.startswith(field))


# rise pulses 420/380/455/400 ps (narrowest: r1), fall 500/530/470 ps and none at l1 (narrowest: l0); rise captures
# 150/140/170/160 ps (widest: l0), fall 240/190/200 ps (widest: r0)
EDGES = {"r01": (420.0, 150.0), "r11": (380.0, 140.0), "l01": (455.0, 170.0), "l11": (400.0, 160.0),
         "r02": (500.0, 240.0), "r12": (530.0, 190.0), "l02": (470.0, 200.0), "l12": NO_PULSE}


@site("pulse_point_narrowest_pw", "pulse.py", r'narrowest = \{e: min\(measured\(rows, "pw_ps", e\)')
def point_narrowest_pw():
    import pulse
    pt = point(27, VDD, EDGES)
    return both_orders(pulse.evaluate("tt", pt, conds()), lambda rows: pulse_line(pt, rows, "pw="), "pw=380/470",
                       "the PULSE line's narrowest pulse per CLK edge (ps, rise/fall)")


@site("pulse_point_widest_cap", "pulse.py", r'widest_cap = \{e: max\(measured\(rows, "cap_ps", e\)')
def point_widest_cap():
    import pulse
    pt = point(27, VDD, EDGES)
    return both_orders(pulse.evaluate("tt", pt, conds()), lambda rows: pulse_line(pt, rows, "cap="), "cap=170/240",
                       "the PULSE line's widest capture pulse per CLK edge (ps, rise/fall)")


# every row passing, margins 380/130/450/500/310/220/480/370 ps: the worst is r0 fall
PASSING = {"r01": (560.0, 180.0), "r02": (430.0, 300.0), "r11": (600.0, 150.0), "r12": (700.0, 200.0),
           "l01": (520.0, 210.0), "l02": (480.0, 260.0), "l11": (650.0, 170.0), "l12": (610.0, 240.0)}


@site("pulse_point_worst", "pulse.py", r"w = min\(rows, key=rank\)")
def point_worst():
    import pulse
    pt = point(27, VDD, PASSING)
    a = both_orders(pulse.evaluate("tt", pt, conds()), lambda rows: pulse_line(pt, rows, "margin="),
                    "margin=130ps ratio=1.43 worst=r0/fall", "the PULSE line's worst row, every row passing")
    # a flagged row is worst whatever its margin (P peaks at 80 % of the supply: a runt)
    pt = point(27, VDD, dict(PASSING, l12=(610.0, 240.0, {"pmax": 0.8 * VDD})))
    b = both_orders(pulse.evaluate("tt", pt, conds()), lambda rows: pulse_line(pt, rows, "margin="),
                    "margin=370ps ratio=2.54 worst=l1/fall FAIL runt(P=1.44V,PB=0.00V)",
                    "the PULSE line's worst row, one row flagged")
    return a + "; " + b


# ---------------------------------------------------------------- a pair's summary lines
def report(points_by_label):
    """pulse.report on [(label, points)] (one tt job per label): its printed lines"""
    import pulse
    d = scratch()
    jobs, results, infos = [], [], {}
    for label, pts in points_by_label:
        jobs.append({"label": label, "corner": "tt"})
        results.append({"complete": True, "errors": [], "rc": 0, "points": pts})
        infos[label] = {"dcell": "rebank_dpgen_1", "pcell": "rebank_plat_1", "conds": conds()}
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        pulse.report(types.SimpleNamespace(out=d, est_scale=1.0), jobs, results, infos, False)
    return out.getvalue().splitlines()


def summary(pts, tag):
    """the text of the pair's `PULSE <tag> ...` line (None if not printed)"""
    return next((l[len("PULSE "):] for l in report([("", pts)]) if l.startswith("PULSE %s " % tag)), None)


def verdict_field(pts, field):
    return next(t for t in summary(pts, "VERDICT").split() if t.startswith(field + "="))


def pair(*extra):
    """three grid points of a pair: -40C 1.60V holds the lowest ratio (r0 rise, 400/280 ps = 1.43, margin 120 ps),
    27C 1.80V the smallest margin (r1 fall, 145/100 ps = 45 ps, ratio 1.45) and the narrowest pulse, 125C 1.95V
    the widest pulse (l0 rise, 900 ps, ratio 4.50: the highest); `extra` adds figures to the three points"""
    extra = list(extra) + [{}] * (3 - len(extra))
    return [point(-40, 1.60, dict({"r01": (400.0, 280.0)}, **extra[0])),
            point(27, 1.80, dict({"r12": (145.0, 100.0)}, **extra[1])),
            point(125, 1.95, dict({"l01": (900.0, 200.0)}, **extra[2]))]


# P peaks at 1.50 V of 1.95 V: a runt, with a pulse wider than any other and the widest margin
RUNT = {"l12": (2000.0, 300.0, {"pmax": 1.50})}


def sweep_field(pts, field):
    """[(netlist, value of field)] from the SWEEP line of a sweep over two netlists: dlA with the points given, dlB
    without the -40C point (the fixtures' lowest ratio)"""
    line = next(l for l in report([("dlA", pts), ("dlB", [p for p in pts if p["temp"] != -40])]) if l.startswith("PULSE SWEEP "))
    return re.findall(r"(\S+) (?:PASS|FAIL) [^;]*\b%s=([^;\s]+)" % field, line)


@site("pulse_pair_worst", "pulse.py")          # a comparison in report()'s loop: `rank(r) < rank(worst)`
def pair_worst():
    pick = lambda pts: (summary(pts, "WORST"), verdict_field(pts, "min_margin"))
    a = both_orders(pair(), pick, ("WORST tt 27C 1.80V rated-load CLK fall edge (CLK slew 200 ps): pw=145ps cap=100ps "
                                   "margin=45ps ratio=1.45", "min_margin=45ps"),
                    "PULSE WORST and the verdict's min_margin, every row passing")
    b = both_orders(pair({}, {}, RUNT), pick, ("WORST tt 125C 1.95V light-load CLK fall edge (CLK slew 200 ps): pw=2000ps "
                                               "cap=300ps margin=1700ps ratio=6.67 runt(P=1.50V,PB=0.00V)", "min_margin=1700ps"),
                    "PULSE WORST and the verdict's min_margin, one row flagged")
    c = both_orders(pair(), lambda pts: sweep_field(pts, "min_margin"), [("dlA", "45ps"), ("dlB", "45ps")],
                    "the SWEEP line's min_margin per netlist")
    return "; ".join((a, b, c))


@site("pulse_lowest_ratio", "pulse.py",
      r'lowest = min\(\(r for r in rows_all if r\["ratio"\] == r\["ratio"\]\), key=lambda r: r\["ratio"\]')
def lowest_ratio():
    return both_orders(pair(), lambda pts: summary(pts, "LOWEST-RATIO"),
                       "LOWEST-RATIO tt -40C 1.60V rated-load CLK rise edge (CLK slew 50 ps): pw=400ps cap=280ps "
                       "margin=120ps ratio=1.43", "PULSE LOWEST-RATIO (not the smallest margin's row)")


@site("pulse_range", "pulse.py", r'RANGE pulse width %\.0f\.\.%\.0f ps over the grid" % \(min\(pws\), max\(pws\)\)')
def pulse_range():
    # the runt's 2000 ps and the missing pulse (NaN) are no pulse widths of the range
    return both_orders(pair({"l12": NO_PULSE}, {}, RUNT), lambda pts: summary(pts, "RANGE"),
                       "RANGE pulse width 145..900 ps over the grid", "PULSE RANGE (narrowest..widest unflagged pulse)")


@site("pulse_min_ratio", "pulse.py", r'min_ratio = min\(\(r\["ratio"\] for r in rows_all')
def min_ratio():
    a = both_orders(pair(), lambda pts: verdict_field(pts, "min_ratio"), "min_ratio=1.43", "the verdict's min_ratio")
    # a sweep prints each netlist's smallest ratio again on its SWEEP line: dlB lacks the 1.43 point
    b = both_orders(pair(), lambda pts: sweep_field(pts, "min_ratio"), [("dlA", "1.43"), ("dlB", "1.45")],
                    "the SWEEP line's min_ratio per netlist")
    return a + "; " + b


# ---------------------------------------------------------------- extremes ngspice measures (gen_point)
def gen_window(p_levels, pb_levels, after=()):
    """gen_point's measurements, run by ngspice, of a CLK rise edge (at pulse.T1) answered 100 ps later by P rising
    through the plateaus p_levels (200 ps each) and back to 0 while PB falls through pb_levels and back to the
    supply, then P's bumps `after` (volts, 500 ps apart from 1.5 ns on); returns the generator values and the rise
    row's flags"""
    import ngdeck, pulse
    if not pulse.T1 + 0.1e-9 + 0.2e-9 * len(p_levels) + 0.05e-9 < 1.5e-9 + 0.5e-9 * len(after) < pulse.WINDOWS[1][1]:
        raise SystemExit("the drawn waveforms do not fit pulse.py's rise-edge window %s" % (pulse.WINDOWS[1],))
    pwl = lambda pts: "pwl(" + " ".join("%.3fn %g" % tv for tv in pts) + ")"

    def plateaus(start, rest, levels, end_at):
        pts, t = [(0.0, rest), (start, rest)], start
        for v in levels:
            pts += [(t + 0.05, v), (t + 0.2, v)]
            t += 0.2
        return pts + [(end_at, levels[-1]), (end_at + 0.05, rest)]
    t1, t2 = pulse.T1 * 1e9, pulse.T2 * 1e9
    end = t1 + 0.1 + 0.2 * len(p_levels)
    p = plateaus(t1 + 0.1, 0.0, p_levels, end)
    t = 1.5
    for v in after:
        p += [(t, 0.0), (t + 0.05, v), (t + 0.2, v), (t + 0.25, 0.0)]
        t += 0.5
    cond = [("r0", 2, 2e-15, 50e-12)]
    L = ["* tests/extremes/sites_pulse.py: the generator deck's measurements on drawn waveforms", "vpwr vpwr 0 %g" % VDD,
         "vclk clkr0 0 " + pwl([(0.0, 0.0), (t1 - 0.03, 0.0), (t1 + 0.03, VDD), (t2 - 0.03, VDD), (t2 + 0.03, 0.0)]),
         "vp pr0 0 " + pwl(p), "vpb pbr0 0 " + pwl(plateaus(t1 + 0.08, VDD, pb_levels, end + 0.02))]
    d = scratch()
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(pulse.finish(L, pulse.gen_point(0, 27, VDD, cond)))
    ngdeck.write_spiceinit(d)                     # one thread per ngspice run, as every run of the flow
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    res = pulse.parse_log(r.stdout, {"corner": "tt", "npoints": 1})
    if not res["complete"] or res["errors"]:
        raise SystemExit("the waveform deck did not run (ngspice rc %d): %s" % (r.returncode, res["errors"][:2]))
    pt = res["points"][0]
    G, _ = pulse.gen_values(pt, "r01")
    return G, row_of(pulse.evaluate("tt", pt, cond), "r01")["flags"]


def flagged(flags, name):
    return any(f.split("(")[0] == name for f in flags)


@site("pulse_gen_p_peak", "pulse.py")           # ngspice `meas ... max v(p..)` (pmax_<k>): the runt flag reads it
def gen_p_peak():
    def pick(levels):
        G, flags = gen_window(levels, [0.0, 0.0])
        return round(G["pmax"], 2), flagged(flags, "runt")
    return both_orders([1.2, 1.75], pick, (1.75, False), "P's peak in the edge's window (plateaus 1.2 and 1.75 V) and the runt flag")


@site("pulse_gen_pb_trough", "pulse.py")        # ngspice `meas ... min v(pb..)` (bmin_<k>): the runt flag reads it
def gen_pb_trough():
    def pick(levels):
        G, flags = gen_window([VDD, VDD], levels)
        return round(G["bmin"], 2), flagged(flags, "runt")
    return both_orders([0.6, 0.05], pick, (0.05, False), "PB's trough in the edge's window (plateaus 0.6 and 0.05 V) and the runt flag")


@site("pulse_gen_p_after_pulse", "pulse.py")    # ngspice `meas tran pq_<k> max v(p..)`: the extra-pulse flag reads it
def gen_p_after_pulse():
    def pick(bumps):
        G, flags = gen_window([VDD, VDD], [0.0, 0.0], bumps)
        return round(G["pq"], 2), flagged(flags, "extra-pulse")
    return both_orders([0.3, 1.2], pick, (1.2, True), "P's peak after the pulse (bumps 0.3 and 1.2 V) and the extra-pulse flag")
