#!/usr/bin/env python3
"""tests/plat_mpw_case.py -- the case c-plat-mpw0 (tests/fixtures/c-plat-mpw0/, as filed) for every pulse latch and
corner, with the minimum pulse width the run's Liberty holds.

  python3 tests/plat_mpw_case.py [--cells rebank_plat_1 rebank_plat_2] [--corners tt ss ...] [--lib-dir build/lib]
                                 [--out build/plat_mpw_case]

The case's deck runs two latches on one stimulus: Q written to 1 by a long pulse, then D = 0, then one
complementary P/PB pulse with 10 ps edges, 600 ps wide on latch 1 (the nominal P->Q delay, tnom) and as wide as
the Liberty's min_pulse_width of pin P (rise_constraint at the smallest clock slew) on latch 2 (tmpw).  Filled in
here: the cell's Magic extraction (build/ext/C/C.pex.spice) in the case's PLAT1_WRAP, the corner's models
(ngdeck.model_section), temperature and supply (every 1.8 V level and 0.9 V threshold of the deck scaled to it),
and latch 2's pulse, read from the Liberty at run time.  The criterion is the Liberty's own: latch 2 must end
with Q at 0 and its P->Q delay must be at most PUSHOUT (1.10) x tnom.  Before a run, the rewrite is checked on
the case itself: with the case's own width it gives back the case's own latch-2 sources.
Prints `PASS|FAIL plat_mpw/<cell>/<corner> (...)`; exit 1 if any FAIL."""
import argparse, concurrent.futures as cf, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import lib_check, measure, ngdeck

CASE = os.path.join(ROOT, "tests", "fixtures", "c-plat-mpw0", "plat_mpw_capture0.sp")
CASE_WIDTH = 73.34e-12          # the width the case's latch-2 sources were written for (its header)
PULSE_START, EDGE = 4.0e-9, 0.00833e-9      # the test pulse's rising 50 % point; half its 0-100 % edge


class Bad(Exception):
    pass


def narrowed(line, head, width):
    """latch 1's P or PB source under latch 2's name and node (head), with its test pulse (the one starting at
    PULSE_START, 600 ps) ending after `width`"""
    end = [t for t in re.findall(r"([0-9.]+)n", line) if abs(float(t) * 1e-9 - (PULSE_START + 600e-12)) < 0.02e-9]
    if len(end) != 2:
        raise Bad("the case's %s has no 600 ps test pulse at 4 ns: %s" % (line.split()[0], line[:80]))
    new = line.replace(end[0] + "n", "%.5fn" % ((PULSE_START + width) * 1e9 - EDGE * 1e9), 1)
    new = new.replace(end[1] + "n", "%.5fn" % ((PULSE_START + width) * 1e9 + EDGE * 1e9), 1)
    return head + " " + new.split(" ", 2)[2]


def deck_text(text, width):
    """the case's deck with latch 2's sources (VP2, VPB2) rebuilt from latch 1's for `width`"""
    src = {l.split()[0]: l for l in text.splitlines() if l.startswith(("VP1 ", "VPB1 ", "VP2 ", "VPB2 "))}
    if sorted(src) != ["VP1", "VP2", "VPB1", "VPB2"]:
        raise Bad("the case's deck lacks one of VP1 VPB1 VP2 VPB2")
    for one, two in (("VP1", "VP2"), ("VPB1", "VPB2")):
        text = text.replace(src[two], narrowed(src[one], " ".join(src[two].split()[:2]), width))
    return text


def self_check(text):
    """the rewrite on the case itself: with the case's own width, the case's own latch-2 sources"""
    if deck_text(text, CASE_WIDTH) != text:
        raise Bad("rebuilding latch 2's sources for the case's own %.2f ps does not give the case's lines back"
                  % (CASE_WIDTH * 1e12))


def liberty_mpw(lib, cell):
    cg = lib_check.cells_of(lib_check.parse(open(lib).read())).get(cell)
    if cg is None:
        raise Bad("%s has no cell %s" % (lib, cell))
    for pin in cg.find("pin"):
        if pin.args[0] == "P":
            for t in pin.find("timing"):
                if t.attrs.get("timing_type") == "min_pulse_width" and t.find("rise_constraint"):
                    i1, _, rows = lib_check.table(t.find("rise_constraint")[0])
                    return rows[0][i1.index(min(i1))] * 1e-9
    raise Bad("%s: %s has no min_pulse_width rise_constraint on P" % (lib, cell))


def run(cell, corner, lib_dir, out):
    name = "plat_mpw/%s/%s" % (cell, corner)
    try:
        section, temp, vdd, libname = ngdeck.CORNERS[corner]
        width = liberty_mpw(os.path.join(lib_dir, "rebank__%s.lib" % libname), cell)
        text = open(CASE).read()
        self_check(text)
        text = deck_text(text, width)
        pex = os.path.join(ROOT, "build", "ext", cell, cell + ".pex.spice")
        ports = measure.subckt_ports([pex], cell)
        d = os.path.join(out, cell, corner)
        os.makedirs(d, exist_ok=True)
        wrap = os.path.join(d, "plat_wrap.spice")
        with open(wrap, "w") as f:
            f.write(".include %s\n.subckt PLAT1_WRAP D P PB Q VGND VPWR VPB VNB\nX0 %s %s\n.ends\n"
                    % (pex, " ".join(ports), cell))
        for old, new in ((".lib SKY130_COMBINED_LIB tt", "\n".join(ngdeck.model_section(section))),
                         (".include PLAT1_PEX", ".include %s" % wrap), (".temp 27", ".temp %g" % temp),
                         (".param vdd=1.8", ".param vdd=%g" % vdd)):
            if old not in text:
                raise Bad("the case's deck no longer holds %r" % old)
            text = text.replace(old, new)
        text = re.sub(r"(?<=[ (])1\.8(?=[ )\n])", "%g" % vdd, text)          # every 1.8 V level
        text = text.replace("VAL=0.9", "VAL=%g" % (vdd / 2))
        open(os.path.join(d, "deck.sp"), "w").write(text)
        ngdeck.write_spiceinit(d)
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        open(os.path.join(d, "ngspice.log"), "w").write(p.stdout + p.stderr)
        m = {k: float(v) for k, v in re.findall(r"^(tnom|tmpw|qend)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}
        if p.returncode != 0 or sorted(m) != ["qend", "tmpw", "tnom"]:
            raise Bad("ngspice rc=%d, measured %s (see %s)" % (p.returncode, sorted(m) or "nothing", os.path.join(d, "ngspice.log")))
    except (Bad, OSError, ValueError, ngdeck.DeckError) as e:
        return "FAIL %s (the case did not run: %s)" % (name, e)
    ratio = m["tmpw"] / m["tnom"]
    ok = ratio <= measure.PUSHOUT and m["qend"] < 0.1 * vdd
    return "%s %s (P pulse %.1f ps from the Liberty: capture of 0 in %.1f ps against %.1f ps with 600 ps, %.3f x, at most %.2f; Q ends at %.3f V)" % (
        "PASS" if ok else "FAIL", name, width * 1e12, m["tmpw"] * 1e12, m["tnom"] * 1e12, ratio, measure.PUSHOUT, m["qend"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", nargs="+", default=["rebank_plat_1", "rebank_plat_2"])
    ap.add_argument("--corners", nargs="+", default=list(ngdeck.CORNERS))
    ap.add_argument("--lib-dir", default=os.path.join(ROOT, "build", "lib"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "plat_mpw_case"))
    a = ap.parse_args()
    jobs = [(c, k) for c in a.cells for k in a.corners]
    with cf.ThreadPoolExecutor(os.cpu_count() or 1) as ex:
        lines = list(ex.map(lambda j: run(j[0], j[1], a.lib_dir, a.out), jobs))
    for l in lines:
        print(l)
    return 1 if any(l.startswith("FAIL") for l in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
