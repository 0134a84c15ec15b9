#!/usr/bin/env python3
"""tests/model_sdf_test.py LIB -- the README's way to other corners than the models' own: OpenSTA writes SDF from LIB
for a netlist `top` of one rebank_inv_1 (input slew and load at the models' reference point), as it would for a
user's design, and Icarus annotates it ($sdf_annotate; iverilog -gspecify -ginterconnect -Tmax, OpenSTA writing
min::max triples).  The bench (the case c-verilog-delay's, driving `top`) must print OpenSTA's delay of A rise ->
Y fall on LIB within 0.5 ps, with no SDF error, and that must differ from the model's own number (the tt
Liberty's) by more than that: the annotation took effect.
Prints `PASS|FAIL model_sdf/rebank_inv_1/<library> (...)`; exit 1 on FAIL."""
import os, re, subprocess, sys, tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import lib_check, model_timing
from verilog_delay_case import CASE_BENCH, MODEL, bench as run_bench


def bench_text(sdf):
    """the case's bench with the netlist `top` in place of the bare cell, annotated from SDF at its start"""
    text = open(CASE_BENCH).read()
    for old, new in (("rebank_inv_1 dut (.A(A), .Y(Y));", "top dut (.A(A), .Y(Y));"),
                     ("  initial begin\n", '  initial begin\n    $sdf_annotate("%s", dut);\n' % sdf)):
        if old not in text:
            raise ValueError("%s no longer holds %r" % (CASE_BENCH, old))
        text = text.replace(old, new, 1)
    return text


def main(lib):
    name = "model_sdf/rebank_inv_1/%s" % os.path.splitext(os.path.basename(lib))[0]
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as work:
        try:
            want = model_timing.sta_values(lib, "rebank_inv_1", ["A"], ["Y"], work)[0][("A", "^", "Y", "v")]
        except (model_timing.Bad, KeyError, OSError) as e:
            print("FAIL %s (no Liberty value: %s)" % (name, e))
            return 1
        sdf, tcl = os.path.join(work, "top.sdf"), os.path.join(work, "sdf.tcl")
        open(tcl, "w").write("read_liberty %s\nread_verilog %s\nlink_design top\nset_input_transition %s [all_inputs]\n"
                             "set_load %s [all_outputs]\nwrite_sdf -digits 4 %s\n" % (
                                 os.path.abspath(lib), os.path.join(work, "top.v"), lib_check.REF_SLEW,
                                 lib_check.REF_LOAD, sdf))
        p = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True)
        if p.returncode != 0 or not os.path.isfile(sdf):
            print("FAIL %s (OpenSTA wrote no SDF: %s)" % (name, (p.stdout + p.stderr).strip()[:160]))
            return 1
        tb = os.path.join(work, "tb.v")
        try:
            open(tb, "w").write(bench_text(sdf))
        except (OSError, ValueError) as e:
            print("FAIL %s (%s)" % (name, e))
            return 1
        got, why, out = run_bench([tb, os.path.join(work, "top.v"), MODEL], work, ["-ginterconnect", "-Tmax"])
        own = re.search(r"\(A => Y\) = \(\s*[-0-9.]+\s*,\s*(-?[0-9.]+)\s*\)", open(MODEL).read())
        errors = [l for l in out.splitlines() if re.search(r"SDF ERROR|Error", l)]
        if got is None or errors or not own:
            print("FAIL %s (%s)" % (name, why or (errors or ["no (A => Y) in %s" % MODEL])[0][:160]))
            return 1
        ok = model_timing.within(got, want, 0.001) and not model_timing.within(float(own.group(1)), want, 0.001)
        print("%s %s (SDF from OpenSTA at %.1f ps, %g fF, Icarus -gspecify -ginterconnect -Tmax: A rise -> Y fall "
              "%.3f ns, OpenSTA %.5f ns, within 0.5 ps; the model's own number %s ns)" % (
                  "PASS" if ok else "FAIL", name, lib_check.REF_SLEW * 1e3, lib_check.REF_LOAD * 1e3, got, want,
                  own.group(1)))
        return 0 if ok else 1


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: tests/model_sdf_test.py LIB")
    sys.exit(main(sys.argv[1]))
