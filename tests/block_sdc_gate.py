#!/usr/bin/env python3
"""tests/block_sdc_gate.py -- the block's constraints check (flow/orfs/block_constraints.py) on its gate fixtures.

  python3 tests/block_sdc_gate.py cases [--out build/gates/block_sdc]   every case of tests/cases/gates/block_sdc/
                                                                        cases.txt; prints PASS|FAIL gates/block_sdc/<case>
  python3 tests/block_sdc_gate.py base DIR                              the base alone, written to DIR (results/,
                                                                        logs/), for tests/gate_inputs.sh to garble

The base (tests/cases/gates/block_sdc/base/) is a run's results and step logs with every value at the block's spec
(block/rebank_regfile.spec); it is written to a scratch folder with its names filled in (@FLOW_HOME@ the
environment's, @ROOT@ this checkout, @RESULTS@ the scratch results folder, @FIX@ the fixture folder) and the design's
own SDC (block/constraint.sdc) beside it as ORFS copies it (results/1_2_yosys.sdc).  A case replaces one text, which
must occur exactly once, in one file; the check runs on it as make runs it, with the block's spec.  A case that
expects pass must exit 0 with a PASS verdict; one that expects fail must exit 1 with its item, and only it, failing.
Exit 1 if any case failed."""
import argparse, os, re, shutil, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIX = os.path.join(ROOT, "tests", "cases", "gates", "block_sdc")
SPEC = "block/rebank_regfile.spec"
DESIGN_SDC = "block/constraint.sdc"


def unescape(t):
    return re.sub(r"\\(\\|n)", lambda m: "\n" if m.group(1) == "n" else "\\", t)


def write_base(d):
    """the base run in D (results/, logs/), names filled in; D's previous content removed"""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SystemExit("block_sdc_gate: FLOW_HOME is not set (the base's Liberty, RC and rules are the kit platform's)")
    d = os.path.abspath(d)
    shutil.rmtree(d, ignore_errors=True)
    names = {"@FLOW_HOME@": flow_home, "@ROOT@": ROOT, "@RESULTS@": os.path.join(d, "results"), "@FIX@": FIX}
    for sub in ("results", "logs"):
        os.makedirs(os.path.join(d, sub))
        for f in sorted(os.listdir(os.path.join(FIX, "base", sub))):
            text = open(os.path.join(FIX, "base", sub, f)).read()
            for k, v in names.items():
                text = text.replace(k, v)
            open(os.path.join(d, sub, f), "w").write(text)
    shutil.copy(os.path.join(ROOT, DESIGN_SDC), os.path.join(d, "results", "1_2_yosys.sdc"))
    return names


def run_check(d):
    p = subprocess.run(["python3", "flow/orfs/block_constraints.py", SPEC, os.path.join(d, "results"),
                        os.path.join(d, "logs"), os.path.join(d, "results", "6_final.v"), DESIGN_SDC],
                       cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return p.returncode, p.stdout


def cases(out):
    nfail = 0
    rows = [l for l in open(os.path.join(FIX, "cases.txt")).read().splitlines()
            if l.strip() and not l.startswith("#")]
    for n, row in enumerate(rows, 1):
        f = [x.strip() for x in row.split("|")]
        if len(f) != 6 or f[1] not in ("pass", "fail"):
            print("FAIL gates/block_sdc/%s (cases.txt: a row of 6 fields, expect pass|fail: %s)" % (f[0], row[:120]))
            nfail += 1
            continue
        case, want, item, path, old, new = f
        d = os.path.join(out, case)
        names = write_base(d)
        why = ""
        if path != "-":
            old, new = unescape(old), unescape(new)
            for k, v in names.items():
                old, new = old.replace(k, v), new.replace(k, v)
            text = open(os.path.join(d, path)).read()
            if text.count(old) != 1:
                why = "the case's text occurs %d times in %s, not once" % (text.count(old), path)
            else:
                open(os.path.join(d, path), "w").write(text.replace(old, new))
        if not why:
            rc, o = run_check(d)
            open(os.path.join(d, "check.out"), "w").write(o)
            failed = re.findall(r"^BLOCK_SDC \S+ (\w+) FAIL", o, re.M)
            last = (o.strip().splitlines() or [""])[-1]
            if want == "pass":
                if rc != 0 or not last.startswith("BLOCK_CONSTRAINTS rebank_regfile PASS "):
                    why = "expected PASS, rc=%d: %s" % (rc, " | ".join(l for l in o.splitlines() if " FAIL" in l
                                                                       or " ERROR " in l)[:300])
            elif rc != 1 or failed != [item]:
                why = "expected FAIL on %s alone, rc=%d, failed %s: %s" % (
                    item, rc, " ".join(failed) or "nothing", " | ".join(l for l in o.splitlines()
                                                                      if " FAIL" in l or " ERROR " in l)[:300])
        print("PASS gates/block_sdc/%s" % case if not why else "FAIL gates/block_sdc/%s (%s)" % (case, why))
        nfail += bool(why)
    return 1 if nfail else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["cases", "base"])
    ap.add_argument("dir", nargs="?", default="build/gates/block_sdc")
    a = ap.parse_args()
    if a.what == "base":
        write_base(a.dir)
        return 0
    return cases(os.path.abspath(a.dir))


if __name__ == "__main__":
    sys.exit(main())
