#!/usr/bin/env python3
"""tests/block_sdc_case.py -- the case c-block-sdc (tests/fixtures/c-block-sdc/, as filed): its SDC (a deliberate test
damage: a 1000 ns clock, no input or output delays, no generated clock on any generator's P) put in place of
block/constraint.sdc in a copy of the project, and the copy's own `make build/check/block/constraints.ok` run: the
block through OpenROAD-flow-scripts (synth to finish, in the copy's build/block/run) and the copy's constraints check
on what that run wrote.  The copy must fail that check on the items the damage reaches and on no other.

  python3 tests/block_sdc_case.py [--out build/block_sdc_case]

The copy holds the checkout's tracked files (git ls-files) and this run's cell GDS (build/gds/rebank_*.gds, which
ORFS merges; make in the copy is told not to remake them, nor lef/ and lib/, with -o).  The case is judged only when
this checkout's own block passed the same check (build/check/block/constraints.ok): else a catch proves nothing.
Prints `PASS|FAIL case/c-block-sdc (...)`: PASS when the copy's check ran to its verdicts (exit 1, not 2) and
failed exactly the items clock, input_delay, output_delay and pulse_clock.  Exit 1 on a FAIL."""
import argparse, glob, os, re, shutil, subprocess, sys

import checkout_copy

ROOT = checkout_copy.CHECKOUT
CASE = os.path.join(ROOT, "tests", "fixtures", "c-block-sdc", "constraint_damaged.sdc")
STAMP = "build/check/block/constraints.ok"
EXPECT = ["clock", "input_delay", "output_delay", "pulse_clock"]


class Bad(Exception):
    pass


def make_copy(copy):
    """the checkout's tracked files and this run's cell GDS in COPY, the case's SDC over block/constraint.sdc"""
    try:
        checkout_copy.tracked(copy)
    except checkout_copy.CopyError as e:
        raise Bad(str(e))
    gds = sorted(glob.glob(os.path.join(ROOT, "build", "gds", "rebank_*.gds")))
    if not gds:
        raise Bad("build/gds holds no rebank_*.gds (make build)")
    os.makedirs(os.path.join(copy, "build", "gds"))
    for g in gds:
        shutil.copy2(g, os.path.join(copy, "build", "gds"))
    shutil.copy(CASE, os.path.join(copy, "block", "constraint.sdc"))
    return ["build/gds/" + os.path.basename(g) for g in gds]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/block_sdc_case")
    a = ap.parse_args()
    out = os.path.abspath(a.out)
    copy = os.path.join(out, "copy")
    try:
        own = os.path.join(ROOT, STAMP)
        if not os.path.isfile(own):
            raise Bad("this checkout's block did not pass its constraints check (no %s): the case proves nothing"
                      % STAMP)
        gds = make_copy(copy)
        keep = gds + sorted(os.path.relpath(p, copy) for p in glob.glob(os.path.join(copy, "lef", "*.lef")) +
                            glob.glob(os.path.join(copy, "lib", "*.lib")))
        print("block_sdc_case: the block through OpenROAD-flow-scripts in the copy (%s)" % copy, file=sys.stderr,
              flush=True)
        cmd = ["make", "--no-print-directory", STAMP] + [x for k in keep for x in ("-o", k)]
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        p = subprocess.run(cmd, cwd=copy, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           errors="replace")
        open(os.path.join(out, "make.log"), "w").write(p.stdout)
        log = os.path.join(copy, STAMP + ".log")
        if not os.path.isfile(log):
            raise Bad("the copy's make stopped before its constraints check (exit %d): %s; see %s"
                      % (p.returncode, (p.stdout.strip().splitlines() or ["no output"])[-1][:160],
                         os.path.join(out, "make.log")))
        text = open(log).read()
        verdict = re.search(r"^BLOCK_CONSTRAINTS \S+ (PASS|FAIL|ERROR)(.*)$", text, re.M)
        failed = sorted(re.findall(r"^BLOCK_SDC \S+ (\w+) FAIL", text, re.M))
        if os.path.isfile(os.path.join(copy, STAMP)) or p.returncode == 0:
            raise Bad("the copy's constraints check passed: %s" % (verdict.group(0) if verdict else text[-160:]))
        if not verdict or verdict.group(1) != "FAIL":
            raise Bad("the copy's check gave no verdict: %s" % (verdict.group(0)[:200] if verdict else text[-200:]))
        if failed != sorted(EXPECT):
            raise Bad("the copy's check failed %s, expected exactly %s" % (" ".join(failed) or "nothing",
                                                                          " ".join(EXPECT)))
        clock = re.search(r"^BLOCK_SDC \S+ clock FAIL (.*)$", text, re.M).group(1)
        print("PASS case/c-block-sdc (the copy's check failed %s; clock: %s)" % (" ".join(failed), clock[:160]))
        return 0
    except Bad as e:
        print("FAIL case/c-block-sdc (%s)" % e)
        return 1


if __name__ == "__main__":
    sys.exit(main())
