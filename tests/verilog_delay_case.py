#!/usr/bin/env python3
"""tests/verilog_delay_case.py LIB -- the case c-verilog-delay (tests/fixtures/c-verilog-delay/, as filed) on the
run's tt Liberty LIB.

The case's command, unchanged but for the build folder: Icarus with specify paths on (iverilog -gspecify) compiles
its tb_inv.v with cells/rebank_inv_1/rebank_inv_1.v and prints `A rise -> Y fall: <ns> ns`.  That figure must be
OpenSTA's delay of the arc A rise -> Y fall on LIB at the models' reference point (flow/model_timing.py reads it:
lib_check.REF_SLEW on A, REF_LOAD on Y) to half of the figure's last digit (0.5 ps).  The same bench on a copy of
the model with that delay one step (1 ps) longer (tests/model_timing_damage.py's path_fall_late) must fail.
Every other cell and arc is held to the Liberty the same way by flow/model_timing.py (model_timing/<cell>).
Prints `PASS|FAIL verilog_delay/case/c-verilog-delay (...)` and `PASS|FAIL damage/verilog_delay/case_fall_late
(...)`; exit 1 if one is a FAIL."""
import os, re, subprocess, sys, tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import lib_check, model_timing
import model_timing_damage

CASE_BENCH = os.path.join(ROOT, "tests", "fixtures", "c-verilog-delay", "tb_inv.v")
MODEL = os.path.join(ROOT, "cells", "rebank_inv_1", "rebank_inv_1.v")


def bench(sources, work, flags=()):
    """(the figure `A rise -> Y fall: <ns> ns` in ns or None, why there is none, Icarus' output) of a bench compiled
    from SOURCES with specify paths on and FLAGS"""
    exe = os.path.join(work, "tb_inv.vvp")
    r = subprocess.run(["iverilog", "-gspecify"] + list(flags) + ["-o", exe] + list(sources),
                       capture_output=True, text=True)
    if r.returncode != 0:
        return None, "iverilog: %s" % (r.stderr.strip().splitlines() or ["failed"])[0], r.stderr
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    m = re.search(r"^A rise -> Y fall: (-?[0-9.]+) ns$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        return None, "the bench printed no figure (exit %d): %s" % (r.returncode, r.stdout.strip()[:160]), \
            r.stdout + r.stderr
    return float(m.group(1)), None, r.stdout + r.stderr


def verdict(name, got, want):
    ok = model_timing.within(got, want, 0.001)
    return ok, "%s %s (A rise -> Y fall: %.3f ns in Icarus; OpenSTA on the Liberty at %.1f ps, %g fF: %.5f ns, " \
        "within 0.5 ps: %s)" % ("PASS" if ok else "FAIL", name, got, lib_check.REF_SLEW * 1e3,
                                lib_check.REF_LOAD * 1e3, want, "yes" if ok else "no")


def main(lib):
    fails = 0
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as work:
        try:
            want = model_timing.sta_values(lib, "rebank_inv_1", ["A"], ["Y"], work)[0][("A", "^", "Y", "v")]
        except (model_timing.Bad, KeyError, OSError) as e:
            print("FAIL verilog_delay/case/c-verilog-delay (no Liberty value: %s)" % e)
            print("FAIL damage/verilog_delay/case_fall_late (no Liberty value)")
            return 1
        got, why, _ = bench([CASE_BENCH, MODEL], work)
        if got is None:
            print("FAIL verilog_delay/case/c-verilog-delay (%s)" % why)
            fails += 1
        else:
            ok, line = verdict("verilog_delay/case/c-verilog-delay", got, want)
            print(line)
            fails += not ok
        damaged = os.path.join(work, "rebank_inv_1.v")
        try:
            open(damaged, "w").write(model_timing_damage.copies(open(MODEL).read())["path_fall_late"])
        except (OSError, ValueError, KeyError) as e:
            print("FAIL damage/verilog_delay/case_fall_late (no damaged copy: %s)" % e)
            return 1
        got, why, _ = bench([CASE_BENCH, damaged], work)
        name = "damage/verilog_delay/case_fall_late"
        if got is None:
            print("FAIL %s (the bench did not run on the copy: %s)" % (name, why))
            fails += 1
        else:
            ok, line = verdict(name, got, want)
            print(("PASS %s (caught: " % name + line.split(" ", 2)[2] + ")") if not ok else
                  "FAIL %s (the copy one step late passes: %s)" % (name, line))
            fails += ok
    return 1 if fails else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tests/verilog_delay_case.py LIB")
    sys.exit(main(sys.argv[1]))
