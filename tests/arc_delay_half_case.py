#!/usr/bin/env python3
"""tests/arc_delay_half_case.py -- the case c-arc-delay-half (tests/fixtures/c-arc-delay-half/, as filed): its patch
(a deliberate test bug: the characterizer writes every arc delay at half what it measures) on a copy of the project,
one cell of each class characterized at tt by the copy, the copy's Liberty of them written, and the copy's own check
(b) run on it as make test runs it (flow/lib_check.py interp, which simulates with flow/lib_resim.py).  The copy
must fail: every cell whose delay tables the patch changed must fail (b) on delay entries about half the circuit's.

  python3 tests/arc_delay_half_case.py [--cells rebank_inv_1 rebank_plat_1 rebank_detff_1 rebank_dpgen_1]
                                       [--out build/arc_delay_half_case] [--jobs N]

The copy holds the checkout's tracked files (git ls-files) with the patch applied (`patch -p1`: a patch that does
not apply is a failure); its characterization uses its own deck cache and this checkout's Magic extractions
(build/ext/<cell>/<cell>.pex.spice).  Prints per cell `PASS|FAIL arc_delay_half/<cell> (...)`: a cell whose delay
tables the copy wrote unlike this run's Liberty (build/lib, tt) passes when the copy's (b) fails its delay kind with
an entry off by 40 to 60 %; a cell the patch left alike (a pulse generator: the patch leaves its pulse edges) passes
when the copy's (b) passes its delay kind.  Then `PASS|FAIL case/c-arc-delay-half (...)`: the copy fails check (b)
on the delays of at least one cell of every class the patch reaches.  Exit 1 on a FAIL."""
import argparse, os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import lib_check
import checkout_copy

CASE = os.path.join(ROOT, "tests", "fixtures", "c-arc-delay-half", "measure_arc_delay_half.patch")
LIB = "build/lib/rebank__tt_027C_1v80.lib"
CELLS = ["rebank_inv_1", "rebank_plat_1", "rebank_detff_1", "rebank_dpgen_1"]     # one of each lib_class


class Bad(Exception):
    pass


def run(cmd, cwd, env=None, log=None):
    p = subprocess.run(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       errors="replace")
    if log:
        open(log, "w").write(p.stdout)
    return p.returncode, p.stdout


def make_copy(copy):
    """the checkout's tracked files in COPY, with the case's patch applied"""
    try:
        checkout_copy.tracked(copy)
        checkout_copy.apply_patch(copy, CASE)
    except checkout_copy.CopyError as e:
        raise Bad(str(e))


def delay_tables(lib_path, cell):
    """{(pin, related pin, timing_type, table): rows} of the cell's cell_rise/cell_fall tables"""
    cg = lib_check.cells_of(lib_check.parse(open(lib_path).read())).get(cell)
    if cg is None:
        raise Bad("%s has no cell %s" % (lib_path, cell))
    out = {}
    for p in cg.find("pin"):
        for g in p.find("timing"):
            for e in ("cell_rise", "cell_fall"):
                for t in g.find(e):
                    out[(p.args[0], lib_check.related(g), g.attrs.get("timing_type"), e)] = lib_check.table(t)[2]
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cells", nargs="+", default=CELLS)
    ap.add_argument("--out", default="build/arc_delay_half_case")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    copy = os.path.join(out, "copy")
    results, caught, classes = [], {}, {}
    try:
        for c in a.cells:
            for f in ("build/ext/%s/%s.pex.spice" % (c, c), LIB):
                if not os.path.isfile(os.path.join(ROOT, f)):
                    raise Bad("%s is missing (make -f flow/checks.mk build/check/%s/ext.ok; make lib)" % (f, c))
        make_copy(copy)
        env = dict(os.environ, CHAR_CACHE=os.path.join(copy, "build", "char", "cache"))
        jsons = []
        for c in a.cells:
            j = "build/char/%s/tt.json" % c
            os.makedirs(os.path.join(copy, os.path.dirname(j)), exist_ok=True)
            print("arc_delay_half: characterizing %s at tt in the patched copy" % c, file=sys.stderr, flush=True)
            rc, log = run(["python3", "flow/char.py", c, "tt", "--netlist",
                           os.path.join(ROOT, "build/ext/%s/%s.pex.spice" % (c, c)), "--out", j, "--jobs",
                           str(a.jobs)], copy, env, os.path.join(out, c + ".char.log"))
            if rc:
                raise Bad("the copy's characterization of %s failed: %s" % (c, log.strip().splitlines()[-1][:160]))
            jsons.append(j)
        rc, log = run(["python3", "flow/liberty.py", "--corner", "tt", "--out", LIB] + jsons, copy)
        if rc:
            raise Bad("the copy's flow/liberty.py failed: %s" % log.strip()[-160:])
        print("arc_delay_half: check (b) of the copy", file=sys.stderr, flush=True)
        cmd = ["python3", "flow/lib_check.py", "interp", LIB, "--cells"] + a.cells + ["--out", "build/libcheck/tt/interp"]
        for c in a.cells:
            cmd += ["--netlist", "%s=%s" % (c, os.path.join(ROOT, "build/ext/%s/%s.pex.spice" % (c, c)))]
        rc, log = run(cmd, copy, None, os.path.join(out, "interp.log"))
        if rc not in (0, 1):
            raise Bad("the copy's check (b) did not run to its verdicts (exit %d): %s" % (rc, log.strip()[-160:]))
        for c in a.cells:
            spec = open(os.path.join(ROOT, "cells", c, c + ".spec")).read()
            klass = re.search(r"^lib_class\s*=\s*(\w+)", spec, re.M).group(1)
            changed = delay_tables(os.path.join(copy, LIB), c) != delay_tables(os.path.join(ROOT, LIB), c)
            line = re.search(r"^LIBCHECK interp %s/delay (PASS|FAIL) .*$" % c, log, re.M)
            if not line:
                results.append("FAIL arc_delay_half/%s (the copy's check (b) printed no delay verdict: see %s)"
                               % (c, os.path.join(out, "interp.log")))
                continue
            offs = [float(x) for x in re.findall(r"\(([-+][0-9.]+)%\)!", line.group(0))]
            half = [x for x in offs if 40 <= abs(x) <= 60]
            if changed:
                classes[klass] = classes.get(klass, False) or bool(line.group(1) == "FAIL" and half)
                if line.group(1) == "FAIL" and half:
                    caught.setdefault(klass, []).append(c)
                    results.append("PASS arc_delay_half/%s (%s; the copy wrote its delays unlike this run, and its "
                                   "check (b) fails %d delay entries, %+.1f %% to %+.1f %% off the circuit)"
                                   % (c, klass, len(half), min(half), max(half)))
                else:
                    results.append("FAIL arc_delay_half/%s (%s; the copy wrote its delays unlike this run, and its "
                                   "check (b) %s them: %s)" % (c, klass, "passes" if line.group(1) == "PASS" else
                                                               "flags none by 40-60 %", line.group(0)[:240]))
            elif line.group(1) == "PASS":
                results.append("PASS arc_delay_half/%s (%s; the patch left its delay tables as this run wrote "
                               "them, and the copy's check (b) passes them)" % (c, klass))
            else:
                results.append("FAIL arc_delay_half/%s (%s; delay tables as this run's, yet the copy's check (b) "
                               "fails them: %s)" % (c, klass, line.group(0)[:240]))
    except (Bad, OSError) as e:
        results.append("FAIL case/c-arc-delay-half (%s)" % e)
        print("\n".join(results))
        return 1
    reached = sorted(classes)
    missed = [k for k in reached if not classes[k]]
    if reached and not missed and not any(r.startswith("FAIL") for r in results):
        results.append("PASS case/c-arc-delay-half (the patched copy fails check (b) on the delays of %s)"
                       % ", ".join("%s (%s)" % (k, " ".join(caught[k])) for k in reached))
    else:
        results.append("FAIL case/c-arc-delay-half (%s)" % ("the patch changed no cell's delays" if not reached else
                                                            "not caught on the classes %s" % " ".join(missed) if missed
                                                            else "a cell's verdict is wrong, above"))
    print("\n".join(results))
    return 1 if any(r.startswith("FAIL") for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
