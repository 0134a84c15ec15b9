#!/usr/bin/env python3
"""tests/model_timing_damage.py -- damaged copies of a cell model's specify numbers, each of which its check must fail.

  python3 tests/model_timing_damage.py CELL --lib LIB --written FILE --out DIR

The copies (DIR/<kind>.v, each starting with a line that says it is a damaged copy) change one number of
cells/CELL/CELL.v by one step of the model's time precision (1 ps), or exchange two:
  path_rise_late, path_rise_early     the first path's rise delay one step longer / shorter
  path_fall_late, path_fall_early     its fall delay
  path_rise_fall_swapped              the first path whose rise and fall differ by more than a step: exchanged
  setup_up, setup_down, hold_up, hold_down   the first $setuphold's setup / hold limit
  width_up, width_down                the first $width's limit
A kind whose entry the model does not have is not made (a combinational model has no limit; tests/run.sh asks
for the kinds by the spec's lib_class).  Each copy must make `flow/model_check.py CELL --timing LIB` fail on a
number (exit 1, not 2: an unreadable copy proves nothing), and path_rise_late's change, in a copy without the
header line (DIR/number_changed.v), must fail the equality with what flow/model_delays.py writes (FILE), on that one
line, as `number_changed`.  Prints `CAUGHT CELL <kind> by
model_timing` or `MISSED ...` per copy; exit 1 if one was missed.
"""
import os, re, subprocess, sys

PATH = re.compile(r"(\([^;()]*[*=]>[^;]*?\)\s*=\s*\(\s*)(-?[0-9.]+)(\s*,\s*)(-?[0-9.]+)(\s*\)\s*;)")
SETUPHOLD = re.compile(r"(\$setuphold\s*\([^,;]*,[^,;]*,\s*)(-?[0-9.]+)(\s*,\s*)(-?[0-9.]+)(\s*\)\s*;)")
WIDTH = re.compile(r"(\$width\s*\([^,;]*,\s*)(-?[0-9.]+)(\s*\)\s*;)")


def copies(text):
    """{kind: damaged text} of one model"""
    m = re.search(r"`timescale\s+1\s*ns\s*/\s*1\s*ps\b", text)
    if not m:
        raise ValueError("the damage steps 1 ps in a model of `timescale 1ns / 1ps")
    step, fmt = 0.001, "%.3f"

    def put(mt, group, value):
        return text[:mt.start(group)] + fmt % value + text[mt.end(group):]
    out = {}
    p = PATH.search(text)
    if not p:
        raise ValueError("no specify path with a rise and a fall delay")
    r, f = float(p.group(2)), float(p.group(4))
    out["path_rise_late"], out["path_rise_early"] = put(p, 2, r + step), put(p, 2, r - step)
    out["path_fall_late"], out["path_fall_early"] = put(p, 4, f + step), put(p, 4, f - step)
    for p in PATH.finditer(text):
        r, f = float(p.group(2)), float(p.group(4))
        if abs(r - f) > step * 1.5:
            out["path_rise_fall_swapped"] = text[:p.start(2)] + p.group(4) + p.group(3) + p.group(2) + text[p.end(4):]
            break
    s = SETUPHOLD.search(text)
    if s:
        for kind, g in (("setup", 2), ("hold", 4)):
            v = float(s.group(g))
            out[kind + "_up"], out[kind + "_down"] = put(s, g, v + step), put(s, g, v - step)
    w = WIDTH.search(text)
    if w:
        v = float(w.group(2))
        out["width_up"], out["width_down"] = put(w, 2, v + step), put(w, 2, v - step)
    return out


def main(argv):
    if len(argv) != 7 or argv[1] != "--lib" or argv[3] != "--written" or argv[5] != "--out":
        sys.exit("usage: tests/model_timing_damage.py CELL --lib LIB --written FILE --out DIR")
    cell, lib, written, out = argv[0], argv[2], argv[4], argv[6]
    model = "cells/%s/%s.v" % (cell, cell)
    os.makedirs(out, exist_ok=True)
    try:
        made = copies(open(model).read())
    except (OSError, ValueError) as e:
        print("MISSED %s all by model_timing (no damaged copy: %s: %s)" % (cell, model, e))
        return 1
    missed = 0
    for kind, text in made.items():
        f = os.path.join(out, kind + ".v")
        open(f, "w").write("// damaged copy of %s made by tests/model_timing_damage.py: %s\n%s" % (model, kind, text))
        r = subprocess.run([sys.executable, "flow/model_check.py", cell, "--timing", lib, "--model", f],
                           capture_output=True, text=True)
        o = (r.stdout + r.stderr).strip()
        if r.returncode == 1 and o.startswith("MODEL_TIMING %s FAIL " % cell):
            print("CAUGHT %s %s by model_timing: %s" % (cell, kind, o.split(": ", 1)[-1][:200]))
        else:
            print("MISSED %s %s by model_timing (exit %d: %s)" % (cell, kind, r.returncode, o[:200]))
            missed += 1
        if kind == "path_rise_late":
            # the same change without the header line: one line off what the writer gives
            f = os.path.join(out, "number_changed.v")
            open(f, "w").write(text)
            r = subprocess.run([sys.executable, "flow/committed.py", "MODEL", f, written, "make models"],
                               capture_output=True, text=True)
            if r.returncode == 1 and " FAIL 2 changed lines against " in r.stdout:
                print("CAUGHT %s number_changed by model_written" % cell)
            else:
                print("MISSED %s number_changed by model_written (exit %d: %s)" % (cell, r.returncode, r.stdout[:200]))
                missed += 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
