#!/usr/bin/env python3
"""tests/unmet_test.py -- flow/unmet.py on scratch copies of its inputs (cells/, docs/product.txt, the run's
results): each change of the kind below must add exactly the row it should, and its twin just inside must not.

  python3 tests/unmet_test.py --results build/test/results.txt [--scratch build/unmet_test]

goal_past_figure   rebank_plat_1's area_goal_um2 set to its area (12.51 um2, the goal is "below"): a row;
                   set 0.01 um2 above it: no row.  rebank_detff_1's clkq_limit set 0.001 below its measured
                   ratio: a row; at the ratio: no row.
cell_removed       a built cell's folder removed (rebank_inv_2): its product row comes back.
every_row          a run in which every product row is met gives an empty list; then each row in turn left
                   unmet gives a list of exactly that row (so no row can stay, and none can leave, by mistake).
skip_and_miss      the run's results plus two SKIP lines of one new kind give exactly one new row (kind skip) naming
                   both; plus one MISS line, exactly one new row (kind miss) with its reason; a garbled result line
                   stops flow/unmet.py (exit 2, one line naming the file and line).
Prints `PASS unmet/selftest/<case>` or `FAIL unmet/selftest/<case> (why)` per case; exit 1 if any failed.
"""
import argparse, os, re, shutil, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNMET = os.path.join(ROOT, "flow", "unmet.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import unmet  # noqa: E402  (the generator's own readers, for the scratch inputs)


def run(out, results, cells, product=os.path.join(ROOT, "docs", "product.txt"), clkq=None):
    p = subprocess.run([sys.executable, UNMET, "--results", results, "--product", product, "--cells", cells,
                        "--lef", os.path.join(ROOT, "lef"), "--clkq", clkq or os.path.join(ROOT, "build", "check", "clkq"),
                        "--out", out], capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("flow/unmet.py exit %d: %s" % (p.returncode, (p.stderr or p.stdout).strip()[:200]))
    return [l for l in open(out).read().splitlines() if l.startswith("| ") and not l.startswith("| row |")]


def set_key(spec, key, value):
    text = open(spec).read()
    new, n = re.subn(r"(?m)^(\s*%s\s*=).*$" % re.escape(key), r"\g<1> %s" % value, text)
    if n != 1:
        raise RuntimeError("%s has no %s" % (spec, key))
    open(spec, "w").write(new)


def copy_cells(dst):
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(os.path.join(ROOT, "cells"), dst)
    return dst


def case_goal(s, results):
    base = run(os.path.join(s, "base.md"), results, os.path.join(ROOT, "cells"))
    bad = []
    area = unmet.liberty.area_of("rebank_plat_1", [os.path.join(ROOT, "lef")])
    ratio = unmet.clkq_ratio(os.path.join(ROOT, "build", "check", "clkq"), "rebank_detff_1")
    if ratio is None:
        return "no measured CLK->Q ratio of rebank_detff_1 in build/check/clkq (the clkq test did not run)"
    cases = (("rebank_plat_1", "area_goal_um2", "%.2f" % area, True), ("rebank_plat_1", "area_goal_um2", "%.2f" % (area + 0.01), False),
             ("rebank_detff_1", "clkq_limit", "%.3f" % (ratio - 0.001), True), ("rebank_detff_1", "clkq_limit", "%.3f" % ratio, False))
    for cell, key, value, want_row in cases:
        cells = copy_cells(os.path.join(s, "cells"))
        set_key(os.path.join(cells, cell, cell + ".spec"), key, value)
        rows = run(os.path.join(s, "goal.md"), results, cells)
        added = [r for r in rows if r not in base]
        hit = [r for r in added if r.startswith("| %s " % cell) and "(%s)" % key in r]
        if want_row and (len(added) != 1 or not hit):
            bad.append("%s %s = %s: expected one new row, got %s" % (cell, key, value, added or "none"))
        if not want_row and added:
            bad.append("%s %s = %s (just inside): unexpected row %s" % (cell, key, value, added))
    return "; ".join(bad)


def case_removed(s, results):
    cells = copy_cells(os.path.join(s, "cells"))
    base = run(os.path.join(s, "base.md"), results, cells)
    if any(r.startswith("| rebank_inv_2:") for r in base):
        return "rebank_inv_2 is listed before its folder was removed"
    shutil.rmtree(os.path.join(cells, "rebank_inv_2"))
    rows = run(os.path.join(s, "removed.md"), results, cells)
    added = [r for r in rows if r not in base]
    if len(added) != 1 or not added[0].startswith("| rebank_inv_2:") or "not built" not in added[0]:
        return "expected the one row 'rebank_inv_2: ... not built', got %s" % (added or "none")
    return ""


def case_every_row(s, results_path):
    """scratch: every product cell has a folder (a spec without goals) and passing sign-off tests, every proof
    test passes; then each row in turn is left unmet"""
    product = unmet.read_product(os.path.join(ROOT, "docs", "product.txt"))
    cells = os.path.join(s, "cells_all")
    shutil.rmtree(cells, ignore_errors=True)
    passing = []
    for r in product:
        if r["kind"] == "cell":
            os.makedirs(os.path.join(cells, r["id"]))
            open(os.path.join(cells, r["id"], r["id"] + ".spec"), "w").write("inputs = A\n")
            passing.append("signoff/%s/lvs" % r["id"])
        passing += r["tests"]

    def results(skip):
        p = os.path.join(s, "results_all.txt")
        with open(p, "w") as f:
            for t in passing:
                f.write("%s %s\n" % ("FAIL" if t in skip else "PASS", t))
        return p
    rows = run(os.path.join(s, "all.md"), results(()), cells)
    if rows:
        return "with every row met the list still holds %d row(s): %s" % (len(rows), rows[0][:120])
    bad = []
    for r in product:
        skip = ("signoff/%s/lvs" % r["id"],) if r["kind"] == "cell" else (r["tests"][0],)
        rows = run(os.path.join(s, "one.md"), results(skip), cells)
        if len(rows) != 1 or not rows[0].startswith("| %s:" % r["id"]):
            bad.append("%s left unmet: %d rows (%s)" % (r["id"], len(rows), rows[0][:80] if rows else "empty list"))
    return "; ".join(bad[:3]) + (" (+%d more)" % (len(bad) - 3) if len(bad) > 3 else "")


def case_skip_and_miss(s, results):
    base = run(os.path.join(s, "base.md"), results, os.path.join(ROOT, "cells"))
    text = open(results).read()
    bad = []
    for extra, want in (("SKIP selftest/a/probe [selftest/probe] (no input pair)\nSKIP selftest/b/probe [selftest/probe] "
                         "(no input pair)\n", "| selftest/probe: not run on 2 items"),
                        ("MISS selftest/planted (listed: a planted miss; it fails)\n", "| selftest/planted | miss | listed: a planted miss")):
        p = os.path.join(s, "results_extra.txt")
        open(p, "w").write(text + extra)
        added = [r for r in run(os.path.join(s, "extra.md"), p, os.path.join(ROOT, "cells")) if r not in base]
        if len(added) != 1 or not added[0].startswith(want):
            bad.append("expected one row starting '%s', got %s" % (want, added or "none"))
    p = os.path.join(s, "results_garbled.txt")
    open(p, "w").write(text + "PASSED garbled line\n")
    try:
        run(os.path.join(s, "garbled.md"), p, os.path.join(ROOT, "cells"))
        bad.append("a garbled result line was accepted")
    except RuntimeError as e:
        if "exit 2" not in str(e) or "%s:%d:" % (p, text.count("\n") + 1) not in str(e):
            bad.append("a garbled result line gave: %s" % e)
    return "; ".join(bad)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", required=True)
    ap.add_argument("--scratch", default=os.path.join(ROOT, "build", "unmet_test"))
    a = ap.parse_args()
    os.makedirs(a.scratch, exist_ok=True)
    nfail = 0
    for name, f in (("goal_past_figure", case_goal), ("cell_removed", case_removed), ("every_row", case_every_row),
                    ("skip_and_miss", case_skip_and_miss)):
        try:
            why = f(a.scratch, a.results)
        except Exception as e:                          # a broken generator is a failed case, with its reason
            why = str(e)
        print("PASS unmet/selftest/%s" % name if not why else "FAIL unmet/selftest/%s (%s)" % (name, why[:240]))
        nfail += bool(why)
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
