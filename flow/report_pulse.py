#!/usr/bin/env python3
"""flow/report_pulse.py -- reports/pulse.md: the pulse family against the kit's dfxtp_1 and dlxtp_1, all
measured the same way (flow/measure.py on Magic-extracted netlists, combined models), at tt and ss.

  python3 flow/report_pulse.py --out reports/pulse.md [--corners "tt ss"] [--pairs "GEN__LATCH ..."]
                               [--margins build/margin/pairs/*.txt]

Subjects, found from cells/ (no code per cell):
  double-edge flip-flops   every cell with lib_class = flipflop and lib_clock_edges = both (rebank_detff_*),
                           and every generator+latch pair given with --pairs as a two-cell DET (the two
                           extracted cells wired CLK -> GEN -> P/PB -> LATCH, spec tests/cases/pulse/det_pair.spec)
  pulse latches            every cell with lib_class = latch and lib_clock_complement (rebank_plat_*)
  kit                      sky130_fd_sc_hd__dfxtp_1 (also at twice the clock rate: the same data rate as a
                           DET) and sky130_fd_sc_hd__dlxtp_1, extracted from the kit GDS (flow/kitspec/*.spec)
Measured (flow/measure.py, 50 ps input slews, 5 fF on Q): CLK->Q for every active edge and Q direction,
setup and hold for every active edge and D direction, supply energy over 8 cycles with D idle (no data
change), toggling (a change at every active edge) and pseudo-random, leakage (mean over the stable states),
area from the LEF.  Decks are cached by content under build/char/<cell>/<corner>/ (as characterization).
"""
import argparse, concurrent.futures as cf, os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure, ngdeck, pdk
from ngdeck import DeckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DFF, DLX = "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"
# the goals are the cells' spec keys (area_goal_um2, clkq_limit; flow/unmet.py lists those not met); a
# two-cell pair is held to the CLK->Q goal of the flip-flop it stands for
PAIR_GOAL_CELL = "rebank_detff_1"


def kit_dir():
    """the kit's sky130_fd_sc_hd folder (no $PDK_ROOT: one line, exit 2, flow/pdk.py); resolved when the script
    runs, not at import (tests/extremes imports this module for its picks)"""
    return pdk.path("sky130A/libs.ref/sky130_fd_sc_hd", "flow/report_pulse.py")


def spec_of(path):
    return measure.read_spec(path)


def lef_area(cell):
    for p in (os.path.join(ROOT, "lef", cell + ".lef"), os.path.join(kit_dir(), "lef", "sky130_fd_sc_hd.lef")):
        if os.path.isfile(p):
            m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), open(p).read(), re.S)
            if m:
                return float(m.group(1)) * float(m.group(2)), int(round(float(m.group(1)) / 0.46))
    return None, None


def ext(cell):
    return os.path.join(ROOT, "build", "ext", cell, cell + ".pex.spice")


def pair_cell(gen, lat):
    """a two-cell DET: subckt <gen>__<lat> CLK D Q VGND VNB VPB VPWR from the two extracted netlists"""
    name = "%s__%s" % (gen, lat)
    d = os.path.join(ROOT, "build", "report_pulse")
    os.makedirs(d, exist_ok=True)
    gp = measure.subckt_ports([ext(gen)], gen)
    lp = measure.subckt_ports([ext(lat)], lat)
    conn = {"CLK": "CLK", "P": "p", "PB": "pb", "D": "D", "Q": "Q", "VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}
    net = os.path.join(d, name + ".sp")
    with open(net, "w") as f:
        f.write("* two-cell DET flip-flop: %s driving %s (flow/report_pulse.py)\n" % (gen, lat))
        f.write(".subckt %s CLK D Q VGND VNB VPB VPWR\n" % name)
        f.write("Xg %s %s\nXl %s %s\n.ends\n" % (" ".join(conn[p] for p in gp), gen, " ".join(conn[p] for p in lp), lat))
    return measure.Cell(name, os.path.join(ROOT, "tests", "cases", "pulse", "det_pair.spec"), [net, ext(gen), ext(lat)])


def measure_all(c, corner, factor=1):
    wd = os.path.join(ROOT, "build", "char", c.name, corner)
    r = {"clkq": measure.clk_to_q(c, corner, workdir=wd), "sh": measure.setup_hold(c, corner, workdir=wd)}
    r["act"] = measure.activity_energy(c, corner, workdir=wd, clock_rate_factor=factor)
    if factor == 2:
        r["act1"] = measure.activity_energy(c, corner, workdir=wd)
    lk = measure.leakage(c, corner, workdir=wd)
    r["leak"] = sum(p for _, p in lk) / len(lk)
    return r


def ps(x):
    return "-" if x is None else "%.0f" % (x * 1e12)


def fj(x):
    return "-" if x is None else "%.1f" % (x * 1e15)


# ---- the picks (pure; tests/extremes/sites_report_pulse.py tests them) -----------------------------
def edge_q(r, edge):
    """CLK->Q after the clock edge `edge` (rise|fall): the slower Q direction of measure.clk_to_q's arcs; None if
    the cell has no arc from that edge"""
    v = [x["delay"] for k, x in r["clkq"].items() if k.startswith(edge + "->")]
    return max(v) if v else None


def slower_edge_q(r):
    """the CLK->Q that the clkq_limit goal judges: the slower of the two clock edges' edge_q"""
    return max(x for x in (edge_q(r, "rise"), edge_q(r, "fall")) if x is not None)


def cons(r, edge):
    """(setup, hold) at the clock edge `edge`: each the larger of the two D directions' (the one that binds);
    None where measure.setup_hold has neither"""
    g = lambda n: r["sh"].get(n)
    s = [g("setup_%s_Drise" % edge), g("setup_%s_Dfall" % edge)]
    h = [g("hold_%s_Drise" % edge), g("hold_%s_Dfall" % edge)]
    s = [x for x in s if x is not None]
    h = [x for x in h if x is not None]
    setup = max(s) if s else None
    hold = max(h) if h else None
    return setup, hold


def margin_section(paths):
    """the pulse-margin lines of the pairs' `make margin-check` verdicts (files taken in name order), and the pair
    with the smallest min_margin as (margin ps, pair, its PULSE WORST line); None if no verdict has a margin"""
    L = []
    worst = None
    for m in sorted(paths):
        lines = open(m).read().splitlines() if os.path.isfile(m) else []
        v = next((l for l in lines if l.startswith("PULSE VERDICT")), None)
        w = next((l for l in lines if l.startswith("PULSE WORST")), None)
        lo = next((l for l in lines if l.startswith("PULSE LOWEST-RATIO")), None)
        pair = os.path.basename(m)[:-4].replace("__", " + ")
        L.append("- %s: %s" % (pair, (v or "not run")[len("PULSE VERDICT "):].split(" table=")[0]))
        for x in (w, lo):
            if x:
                L.append("  - %s" % x[len("PULSE "):])
        mm = re.search(r"min_margin=(-?[0-9.]+)ps", v or "")
        if mm and (worst is None or float(mm.group(1)) < worst[0]):
            worst = (float(mm.group(1)), pair, w)
    return L, worst


def main():
    kit_dir()                               # no $PDK_ROOT: one line, exit 2, before anything runs
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", default="tt ss")
    ap.add_argument("--pairs", default="")
    ap.add_argument("--margins", nargs="*", default=[])
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args()
    ngdeck.jobserver(a.jobs)
    corners = a.corners.split()
    cells = sorted(d for d in os.listdir(os.path.join(ROOT, "cells")) if os.path.isfile(os.path.join(ROOT, "cells", d, d + ".spec")))
    specs = {c: spec_of(os.path.join(ROOT, "cells", c, c + ".spec")) for c in cells}
    dets = [c for c in cells if specs[c].get("lib_class") == "flipflop" and specs[c].get("lib_clock_edges") == "both"]
    lats = [c for c in cells if specs[c].get("lib_class") == "latch" and specs[c].get("lib_clock_complement")]
    subj = []                               # (label, Cell, kind, area, sites, factor)
    for c in dets:
        ar, si = lef_area(c)
        subj.append((c, measure.Cell(c, os.path.join(ROOT, "cells", c, c + ".spec"), [ext(c)]), "det", ar, si, 1))
    for p in a.pairs.split():
        g, l = p.split("__")
        ag, sg = lef_area(g)
        al, sl = lef_area(l)
        subj.append(("%s + %s" % (g, l), pair_cell(g, l), "det", ag + al, sg + sl, 1))
    kit = {k: measure.Cell(k, os.path.join(ROOT, "flow", "kitspec", k + ".spec"), [ext(k)]) for k in (DFF, DLX)}
    subj.append((DFF, kit[DFF], "dff", *lef_area(DFF), 1))
    subj.append((DFF + " at 2x clock", kit[DFF], "dff", *lef_area(DFF), 2))
    for c in lats:
        ar, si = lef_area(c)
        subj.append((c, measure.Cell(c, os.path.join(ROOT, "cells", c, c + ".spec"), [ext(c)]), "lat", ar, si, 1))
    subj.append((DLX, kit[DLX], "lat", *lef_area(DLX), 1))
    # one thread per cell, its corners in turn (measure sets the corner on the Cell object); the decks of all threads
    # share make's jobserver, so the run stays within -j; the figures do not depend on the order (cached by content)
    def one_cell(c):
        out = {}
        for k in corners:
            print("report_pulse: %s %s" % (c.name, k), file=sys.stderr, flush=True)
            out[(c.name, k)] = measure_all(c, k, 2 if c.name == DFF else 1)
        return out
    todo = list({id(c): c for label, c, kind, ar, si, fac in subj if fac != 2}.values())
    res = {}
    with cf.ThreadPoolExecutor(len(todo)) as ex:
        for r in ex.map(one_cell, todo):
            res.update(r)

    L = ["# The pulse family against the kit: double-edge flip-flop and pulse latch", "",
         "Generated by `make reports` (flow/report_pulse.py); do not edit.  Every cell, ours and the kit's,",
         "is Magic-extracted from its layout (C parasitics) and measured by the same flow/measure.py runs: 50 ps input",
         "slews (20-80 %%), 5 fF on Q.  Model set: %s.  Corners: %s." % (ngdeck.MODEL_SET, ", ".join(
             "%s (%s %d C %.2f V)" % (k, ngdeck.CORNERS[k][0], ngdeck.CORNERS[k][1], ngdeck.CORNERS[k][2]) for k in corners)), ""]
    if a.pairs.split():
        L += ["Rows named `GEN + LATCH` are the same circuit as two cells: the extracted generator driving the extracted",
              "latch (P/PB wired between the cells, no wiring capacitance added beyond each cell's own extraction).  Beside",
              "a `rebank_detff_*` row built from the same two parts they show what the flip-flop's own seam wiring costs.", ""]

    for k in corners:
        L += ["## Double-edge flip-flop against dfxtp_1 (%s)" % k, "",
              "CLK->Q: the slower Q direction after each clock edge.  Setup / hold: the larger of the two D directions,",
              "per active clock edge.  Energy from the cell's supply (fJ) per clock edge with D idle (no data change)",
              "and toggling (a data change at every active edge), and per captured data bit with pseudo-random D;",
              "the clock and data drivers' energy is listed apart.  dfxtp_1 captures on the rising edge only: its",
              "\"2x clock\" row runs it at twice the clock rate, the same data rate as a DET at the first rows' clock.", "",
              "| cell | sites | area (um2) | CLK rise->Q | CLK fall->Q | setup / hold rise (ps) | setup / hold fall (ps) | "
              "E/edge idle | E/edge toggle | E/bit random | clock pin E/edge | leakage (nW) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for label, c, kind, ar, si, fac in subj:
            if kind not in ("det", "dff"):
                continue
            r = res[(c.name, k)]
            act = r["act"] if fac == 2 or c.name != DFF else r.get("act1", r["act"])
            sr, hr = cons(r, "rise")
            sf, hf = cons(r, "fall")
            L.append("| %s | %s | %.2f | %s | %s | %s / %s | %s / %s | %s | %s | %s | %s | %.3g |" % (
                label, si, ar, ps(edge_q(r, "rise")), ps(edge_q(r, "fall")), ps(sr), ps(hr), ps(sf), ps(hf),
                fj(act["idle"]["cell_per_edge_J"]), fj(act["toggle"]["cell_per_edge_J"]), fj(act["random"]["cell_per_bit_J"]),
                fj(act["idle"]["clock_pin_J"] / act["idle"]["edges"]), r["leak"] * 1e9))
        L.append("")
        L += ["## Pulse latch against dlxtp_1 (%s)" % k, "",
              "Enable->Q (P rise for ours, GATE rise for dlxtp_1) and setup / hold at the closing edge.  Our latch's P/PB",
              "are ideal complementary drivers here: the generator's energy is not included (it is in the rows above).", "",
              "| cell | sites | area (um2) | enable->Q (ps) | setup / hold at closing (ps) | E/enable cycle idle | "
              "E/cycle toggle | E/bit random | leakage (nW) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for label, c, kind, ar, si, fac in subj:
            if kind != "lat":
                continue
            r = res[(c.name, k)]
            s_, h_ = cons(r, "fall")
            act = r["act"]
            L.append("| %s | %s | %.2f | %s | %s / %s | %s | %s | %s | %.3g |" % (
                label, si, ar, ps(edge_q(r, "rise")), ps(s_), ps(h_), fj(act["idle"]["cell_per_edge_J"] * 2),
                fj(act["toggle"]["cell_per_edge_J"] * 2), fj(act["random"]["cell_per_bit_J"]), r["leak"] * 1e9))
        L.append("")

    # margins
    L += ["## Pulse margin (flow/pulse.py on the extracted netlists, `make margin-check`)", ""]
    lines, worst = margin_section(a.margins)
    L += lines
    L.append("")
    # goals
    L += ["## Where the goals stand", ""]
    for c in cells:
        if "area_goal_um2" not in specs[c]:
            continue
        ar, si = lef_area(c)
        peer = specs[c].get("kit_peer", "")
        par, psi = lef_area(peer) if peer else (None, None)
        lim = float(specs[c]["area_goal_um2"])
        L.append("- %s area %.2f um2 (%d sites) against < %.2f um2 (area_goal_um2%s): %s." % (
            c, ar, si, lim, "; %s is %.2f um2, %d sites" % (peer.split("__")[-1], par, psi) if par else "",
            "met" if ar < lim else "NOT met"))
    if "ss" in corners:
        dff = edge_q(res[(DFF, "ss")], "rise")
        for label, c, kind, ar, si, fac in subj:
            if kind == "det":
                lim = float(specs[label if label in specs else PAIR_GOAL_CELL]["clkq_limit"])
                r = res[(c.name, "ss")]
                wq = slower_edge_q(r)
                L.append("- CLK->Q at ss 125 C, %s: %s ps against dfxtp_1's %s ps: ratio %.2f, goal <= %.2f (clkq_limit%s): %s." % (
                    label, ps(wq), ps(dff), wq / dff, lim, "" if label in specs else " of " + PAIR_GOAL_CELL,
                    "met" if wq / dff <= lim else "NOT met"))
    if worst:
        L.append("- Smallest pulse margin: %.0f ps (%s; %s)." % (worst[0], worst[1], (worst[2] or "")[len("PULSE WORST "):]))
    L.append("")
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    open(a.out + ".tmp", "w").write("\n".join(L))
    os.replace(a.out + ".tmp", a.out)
    print("REPORT %s OK" % a.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DeckError as e:
        print("REPORT FAIL %s" % e)
        sys.exit(1)
