#!/usr/bin/env python3
"""flow/unmet.py -- the one list of what is not met yet (reports/unmet.md).

  python3 flow/unmet.py --results build/test/results.txt [--product docs/product.txt] [--cells cells]
                        [--lef lef] [--clkq build/check/clkq] --out build/unmet.md

Rows, in this order:
  goal   every goal key in the spec of a cell in --cells whose measured figure does not meet it:
           area_goal_um2 = X   the cell's area (its LEF SIZE) must be below X um2
           clkq_limit = X      CLK->Q at ss 125 C over the kit's dfxtp_1 (flow/clkq.py, the run's
                               build/check/clkq/C.ok or its log) must be at most X
         A spec key that looks like a goal (`*_goal*`, `*_limit`) but is not one of these is an error, so a
         goal can never be skipped by a typo.
  cell, row, fault   every line of --product (docs/product.txt explains the kinds) that is not met in the run
         whose PASS/FAIL lines are in --results (tests/run.sh writes them).
  skip   one row per kind of check that the run did not run on some item (`SKIP <test> [<kind>] (<why>)` lines: a
         one-input cell has no input pair to swap; a report too long to make again in CI), with its items and why.
  miss   one row per listed miss (`MISS <test> (<why>)` lines): a test case that fails today and stays in the run
         (tests/misses.txt) instead of being removed or replaced by one that passes.
The page says how many rows it holds; it is empty only when every product row is met and every goal too.
Exit 0 when the page was written (whatever it holds), 2 on bad input (one line: file, line, why).
"""
import argparse, os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty, measure

GOAL_KEYS = {
    "area_goal_um2": ("area", "um2", "<", "lef/{cell}.lef SIZE"),
    "clkq_limit": ("CLK->Q at ss 125 C / dfxtp_1", "x", "<=", "clkq/{cell} (flow/clkq.py)"),
}
LOOKS_LIKE_GOAL = re.compile(r"(_goal\b|_goal_|_limit$)")
KINDS = ("cell", "row", "fault")
RESULT = re.compile(r"(PASS|FAIL|MISS|SKIP) (\S+)(?: \[(\S+)\])?(?: \((.*)\))?$")


class Bad(Exception):
    pass


def read_product(path):
    rows, ids = [], set()
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        f = [x.strip() for x in line.split("|")]
        if len(f) != 4 or not all(f):
            raise Bad("%s:%d: expected 'kind | id | proof | what'" % (path, n))
        kind, rid, proof, what = f
        if kind not in KINDS:
            raise Bad("%s:%d: unknown kind '%s' (one of %s)" % (path, n, kind, ", ".join(KINDS)))
        if rid in ids:
            raise Bad("%s:%d: '%s' is listed twice" % (path, n, rid))
        ids.add(rid)
        tests = [] if proof == "-" else proof.split()
        if kind == "cell" and tests:
            raise Bad("%s:%d: a cell's proof is its sign-off: write '-'" % (path, n))
        if kind != "cell" and not tests:
            raise Bad("%s:%d: a %s needs the test(s) that prove it" % (path, n, kind))
        rows.append({"kind": kind, "id": rid, "tests": tests, "what": what})
    if not rows:
        raise Bad("%s: no rows (the product is never empty)" % path)
    return rows


def read_results(path):
    """{test: (PASS|FAIL|MISS|SKIP, skip kind or None, why)}; a line of another form is bad input"""
    res = {}
    for n, line in enumerate(open(path), 1):
        m = RESULT.match(line.rstrip("\n"))
        if not m or (m.group(1) == "SKIP") != bool(m.group(3)) or (m.group(1) in ("MISS", "SKIP") and not m.group(4)):
            raise Bad("%s:%d: not a test result line ('PASS|FAIL <test> (why)', 'MISS <test> (why)', "
                      "'SKIP <test> [<kind>] (why)'): %s" % (path, n, line.strip()[:120]))
        res[m.group(2)] = (m.group(1), m.group(3), m.group(4) or "")
    if not res:
        raise Bad("%s: no test result lines (run make test first)" % path)
    return res


def clkq_ratio(d, cell):
    for f in (os.path.join(d, cell + ".ok"), os.path.join(d, cell + ".ok.log")):
        if os.path.isfile(f):
            m = re.search(r"\bratio=([0-9.]+)", open(f).read())
            if m:
                return float(m.group(1))
    return None


def measured(key, cell, a):
    if key == "area_goal_um2":
        if not os.path.isfile(os.path.join(a.lef, cell + ".lef")):
            return None
        try:
            return liberty.area_of(cell, [a.lef])
        except SystemExit as e:                # a LEF without SIZE: bad input, one line
            raise Bad(str(e))
    return clkq_ratio(a.clkq, cell)


def signs_off(cell, results, proofs):
    """the run has the cell's sign-off tests and no failing test names the cell (the proofs of other product
    rows, the skipped checks and the listed misses aside: each has its own row)"""
    names = [t for t in results if cell in t.split("/") and t not in proofs]
    return any(t.startswith("signoff/%s/" % cell) for t in names) and all(results[t][0] != "FAIL" for t in names)


def unmet_rows(a):
    product = read_product(a.product)
    results = read_results(a.results)
    rows = []
    for cell in sorted(os.listdir(a.cells)):
        sp = os.path.join(a.cells, cell, cell + ".spec")
        if not os.path.isfile(sp):
            continue
        try:
            spec = measure.read_spec(sp, with_lines=True)
        except measure.DeckError as e:
            raise Bad(str(e))
        for key, (val, n) in sorted(spec.items(), key=lambda kv: kv[1][1]):
            if key not in GOAL_KEYS:
                if LOOKS_LIKE_GOAL.search(key):
                    raise Bad("%s:%d: '%s' looks like a goal but flow/unmet.py knows no such goal (%s)"
                              % (sp, n, key, ", ".join(sorted(GOAL_KEYS))))
                continue
            try:
                goal = float(val)
            except ValueError:
                raise Bad("%s:%d: %s = %s is not a number" % (sp, n, key, val))
            what, unit, op, src = GOAL_KEYS[key]
            fig = measured(key, cell, a)
            ok = fig is not None and (fig < goal if op == "<" else fig <= goal)
            if not ok:
                stands = ("not measured in this run" if fig is None else "%.2f %s" % (fig, unit)) + \
                         ", goal %s %g %s (%s)" % (op, goal, unit, key)
                rows.append(("%s %s" % (cell, what), "goal", stands, src.format(cell=cell)))
    proofs = {t for r in product for t in r["tests"]}
    for r in product:
        if r["kind"] == "cell":
            if not os.path.isdir(os.path.join(a.cells, r["id"])):
                stands = "not built: no cells/%s/" % r["id"]
            elif not signs_off(r["id"], results, proofs):
                stands = "in cells/ but does not sign off in this run"
            else:
                continue
            rows.append(("%s: %s" % (r["id"], r["what"]), "cell", stands, "signoff/%s/*" % r["id"]))
            continue
        missing = [t for t in r["tests"] if t not in results]
        failing = [t for t in r["tests"] if t in results and results[t][0] != "PASS"]
        if not missing and not failing:
            continue
        if len(missing) == len(r["tests"]):
            stands = "no test yet"
        else:
            stands = "; ".join(x for x in ("no test yet: %s" % " ".join(missing) if missing else "",
                                           "failing: %s" % " ".join(failing) if failing else "") if x)
        rows.append(("%s: %s" % (r["id"], r["what"]), r["kind"], stands, " ".join(r["tests"])))
    kinds = {}
    for t, (v, kind, why) in results.items():
        if v == "SKIP":
            kinds.setdefault(kind, {}).setdefault(why, []).append(t)
    for kind in sorted(kinds):
        tests = [t for why in kinds[kind] for t in kinds[kind][why]]
        rows.append(("%s: not run on %d item%s" % (kind, len(tests), "" if len(tests) == 1 else "s"),
                     "skip", "; ".join("%s: %s" % (", ".join(ts), why) for why, ts in sorted(kinds[kind].items())),
                     " ".join(tests)))
    for t, (v, _, why) in results.items():
        if v == "MISS":
            rows.append((t, "miss", why, t))
    return rows


def page(rows):
    out = ["# Not met yet", "",
           "Generated by `flow/unmet.py` at the end of every `make test` from docs/product.txt (the whole product),",
           "each cell's spec goals against its measured figures, and that run's test results; `make unmet` copies it",
           "here; no other writer changes it.  A row leaves only when its cell folder exists and signs off, its figure",
           "is met, its proof passes, its check runs on every item, or its listed miss passes.  No release is cut while",
           "a row is left.", "",
           "%d row%s." % (len(rows), "" if len(rows) == 1 else "s"), ""]
    if rows:
        out += ["| row | kind | stands | proof |", "|---|---|---|---|"]
        out += ["| %s |" % " | ".join(x.replace("|", "\\|") for x in r) for r in rows]
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", required=True)
    ap.add_argument("--product", default="docs/product.txt")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--lef", default="lef")
    ap.add_argument("--clkq", default="build/check/clkq")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    try:
        for f in (a.results, a.product):
            if not os.path.isfile(f):
                raise Bad("%s: no such file%s" % (f, " (run make test first)" if f == a.results else ""))
        rows = unmet_rows(a)
    except Bad as e:
        print("unmet: error: %s" % e, file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write(page(rows))
    os.replace(a.out + ".tmp", a.out)
    print("UNMET %d rows %s" % (len(rows), a.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
