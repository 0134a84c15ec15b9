#!/usr/bin/env python3
"""tests/sim_levels_gate.py -- the function check's logic levels (flow/sim.py: 10 % of a rail) on stand-ins whose
levels are set exactly, just past and just inside the limit, and copies of flow/ with a deliberate bug that must
break one of those verdicts.

  python3 tests/sim_levels_gate.py [--out build/gates/sim_levels]

Benches, each run by flow/sim.py at tt (1.80 V: the limit is 0.18 V from a rail) on its stand-in netlist:
  - tests/cases/gates/sim_levels/*.sp on levels.spice (Y = A at levels lo/hi of VPWR, Z = B at the rails): an
    output's low and high 10.5 % (fail on Y alone) and 9.5 % (pass) off its rail under the walk; an input held by a
    hand-written stimulus at 10.5 % and 89.5 % of the supply at the EXPECT times (fail on A alone) and at 9.5 % and
    90.5 % (pass).  Each bench says what it must give on its `* gate: expect pass|fail on NET` line.
  - the case c-sim-levels (tests/fixtures/c-sim-levels/, as filed): levels_105 (its Y at 10.5 % / 89.5 %) must fail
    on Y, levels_095 (9.5 % / 90.5 %) must pass.
A failing bench must fail on its net's levels and nothing else (every error `NET=...`); a passing one exit 0.
Prints `PASS|FAIL gates/sim_levels/<bench>` and `PASS|FAIL case/c-sim-levels/<bench>`.

Then each deliberate bug, a patch applied to a copy of flow/ (the case's sim_levels_loose.patch: thresholds at 45 %
and 55 %; tests/sim_levels_patches/*.patch): the same benches through the copy's sim.py must give at least one
verdict other than the one expected: `PASS|FAIL damage/sim_levels/<patch> (caught: <bench> ...)`.  A patch that
does not apply fails.  Exit 1 on any FAIL."""
import argparse, glob, os, re, shutil, subprocess, sys

import checkout_copy

ROOT = checkout_copy.CHECKOUT
GATE = os.path.join(ROOT, "tests", "cases", "gates", "sim_levels")
CASE = os.path.join(ROOT, "tests", "fixtures", "c-sim-levels")
# the case's expectations, from its README: the rule's own figures at 1.80 V
CASE_EXPECT = {"levels_105": ("fail", "Y"), "levels_095": ("pass", None)}
PATCHES = [os.path.join(CASE, "sim_levels_loose.patch")] + \
    sorted(glob.glob(os.path.join(ROOT, "tests", "sim_levels_patches", "*.patch")))


def benches():
    """[(test name, bench, netlist, expect, net)]"""
    out = []
    for b in sorted(glob.glob(os.path.join(GATE, "*.sp"))):
        m = re.search(r"^\* gate: expect (pass|fail)(?: on (\w+))?$", open(b).read(), re.M)
        if not m:
            raise SystemExit("%s: no `* gate: expect pass|fail on NET` line" % b)
        out.append(("gates/sim_levels/" + os.path.basename(b)[:-3], b, os.path.join(GATE, "levels.spice"),
                    m.group(1), m.group(2)))
    for c, (want, net) in sorted(CASE_EXPECT.items()):
        out.append(("case/c-sim-levels/" + c, os.path.join(CASE, c + ".sp"), os.path.join(CASE, c + ".spice"),
                    want, net))
    return out


def verdict(flow, name, bench, netlist, want, net, out):
    """'' when flow/sim.py in FLOW gives what the bench expects, else why not"""
    cell = os.path.basename(bench)[:-3]
    d = os.path.join(out, cell)
    shutil.rmtree(d, ignore_errors=True)
    p = subprocess.run(["python3", os.path.join(flow, "sim.py"), cell, "tt", "--bench", bench, "--netlist", netlist,
                        "--out", d], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    line = (p.stdout.strip().splitlines() or ["no output"])[-1]
    res = os.path.join(d, "tt", "result.txt")
    errs = ""
    if os.path.isfile(res):
        errs = dict(l.split("=", 1) for l in open(res).read().splitlines() if "=" in l).get("errors", "")
    if want == "pass":
        return "" if p.returncode == 0 and line.startswith("SIM %s tt PASS" % cell) else \
            "expected PASS, exit %d: %s" % (p.returncode, line[:200])
    if p.returncode != 1 or not line.startswith("SIM %s tt FAIL" % cell) or not errs:
        return "expected FAIL on %s, exit %d: %s" % (net, p.returncode, line[:200])
    others = [e for e in errs.split("; ") if not e.startswith(net + "=")]
    return "expected FAIL on %s alone, also: %s" % (net, "; ".join(others)[:200]) if others else ""


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gates/sim_levels")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    bs = benches()
    nfail = 0
    for name, bench, netlist, want, net in bs:
        why = verdict(os.path.join(ROOT, "flow"), name, bench, netlist, want, net, os.path.join(out, "run"))
        print("PASS %s" % name if not why else "FAIL %s (%s)" % (name, why))
        nfail += bool(why)
    for patch in PATCHES:
        pname = os.path.splitext(os.path.basename(patch))[0]
        copy = os.path.join(out, "damage", pname)
        try:
            checkout_copy.folders(copy, ("flow",))
            checkout_copy.apply_patch(copy, patch)
        except checkout_copy.CopyError as e:
            print("FAIL damage/sim_levels/%s (%s)" % (pname, str(e)[:200]))
            nfail += 1
            continue
        caught = []
        for name, bench, netlist, want, net in bs:
            why = verdict(os.path.join(copy, "flow"), name, bench, netlist, want, net, os.path.join(copy, "run"))
            if why:
                caught.append("%s: %s" % (name, why))
        if caught:
            print("PASS damage/sim_levels/%s (caught: %s%s)" % (pname, caught[0][:200],
                                                                 " and %d more" % (len(caught) - 1) if len(caught) > 1 else ""))
        else:
            print("FAIL damage/sim_levels/%s (every bench gave its expected verdict through the patched copy)" % pname)
            nfail += 1
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
