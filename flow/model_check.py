#!/usr/bin/env python3
"""Check a cell's Verilog model against the logic its ngspice bench checks the layout for.

usage: python3 flow/model_check.py CELL

The bench tests/cases/CELL.sp states the function (`*@ INPUTS`, `*@ OUTPUTS`, `*@ FUNCTION`);
the layout's extracted netlist is simulated against it by flow/sim.py.  This script drives the
Verilog model cells/CELL/CELL.v with Icarus through every input combination and compares each
output with the same FUNCTION, so the model, the bench and the layout all say the same thing.
Prints `MODEL CELL PASS|FAIL ...`; exit 1 on a mismatch, 2 on bad input.

usage: python3 flow/model_check.py CELL --lib LIB [--lib LIB ...] [--model cells/CELL/CELL.v]
       python3 flow/model_check.py CELL --lib LIB --damage noarc|extraarc --out FILE   (damaged model copy)

With --lib: the timing arcs instead.  Every timing group of CELL in each Liberty must have its
specify entry in the model, and every specify entry must have its timing group:
  combinational arc R -> P          (R => P) or (R *> P), no edge (any `if (...)` condition)
  rising_edge / falling_edge R -> P (posedge R => ...P...) / (negedge R => ...P...)
  setup_/hold_/recovery_/removal_rising|falling on D, related R
                                    $setup(D, posedge R) / $hold(posedge R, D) / $setuphold(posedge R, D)
                                    / $recovery / $removal / $recrem (negedge for _falling)
  min_pulse_width on R              $width(posedge R) for its rise_constraint, $width(negedge R) for fall
Other specify entries ($period, $skew, ...) cannot be matched and fail.  The arc sets of all the given
Liberty files must be the same.  The model is then compiled with specify blocks on (iverilog -gspecify)
and run.  Prints `MODEL_ARCS CELL PASS|FAIL ...`; exit 1 on a mismatch, 2 on bad input.
"""
import itertools, os, re, subprocess, sys, tempfile

def die(msg, code=2):
    print(f"MODEL {cell} FAIL {msg}")
    sys.exit(code)

cell = sys.argv[1] if len(sys.argv) > 1 else die("usage: model_check.py CELL")
if "--lib" in sys.argv[2:]:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_arcs
    sys.exit(model_arcs.main(cell, sys.argv[2:]))
bench = f"tests/cases/{cell}.sp"
model = f"cells/{cell}/{cell}.v"
heads = {}
funcs = {}
for line in open(bench):
    m = re.match(r"\*@\s+(\w+)\s+(.*)", line)
    if not m:
        continue
    key, rest = m.group(1), m.group(2).strip()
    if key in ("INPUTS", "OUTPUTS"):
        heads[key] = rest.split()
    elif key == "FUNCTION":
        out, expr = [s.strip() for s in rest.split("=", 1)]
        funcs[out] = expr
ins, outs = heads.get("INPUTS", []), heads.get("OUTPUTS", [])
if not ins or not outs or set(funcs) != set(outs):
    die(f"{bench} needs INPUTS, OUTPUTS and a FUNCTION for every output")
if not os.path.exists(model):
    die(f"{model} is missing")

def py(expr):
    e = expr.replace("!", " not ").replace("~", " not ").replace("&", " and ").replace("|", " or ")
    return e

with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
    tb = os.path.join(tmp, "tb.v")
    with open(tb, "w") as f:
        f.write("`timescale 1ns/1ps\nmodule tb;\n")
        f.write("".join(f"  reg {i};\n" for i in ins))
        f.write("".join(f"  wire {o};\n" for o in outs))
        f.write(f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\n")
        f.write("  integer k;\n  initial begin\n")
        f.write(f"    for (k = 0; k < {2 ** len(ins)}; k = k + 1) begin\n")
        f.write("".join(f"      {i} = (k >> {len(ins) - 1 - j}) & 1;\n" for j, i in enumerate(ins)))
        f.write('      #1 $display("ROW %0d' + " %b" * len(outs) + '", k' + "".join(f", {o}" for o in outs) + ");\n")
        f.write("    end\n  end\nendmodule\n")
    exe = os.path.join(tmp, "sim.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", exe, tb, model], capture_output=True, text=True)
    if r.returncode != 0:
        die("iverilog: " + r.stderr.strip().splitlines()[0] if r.stderr.strip() else "iverilog failed")
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
rows = [l.split() for l in r.stdout.splitlines() if l.startswith("ROW ")]
if len(rows) != 2 ** len(ins):
    die(f"model printed {len(rows)} rows, expected {2 ** len(ins)}", 1)
bad = []
for row in rows:
    k = int(row[1])
    env = {i: bool((k >> (len(ins) - 1 - j)) & 1) for j, i in enumerate(ins)}
    for o, got in zip(outs, row[2:]):
        want = "1" if eval(py(funcs[o]), {}, env) else "0"
        if got != want:
            bad.append(f"{o}@{''.join(str(int(env[i])) for i in ins)}={got}/{want}")
if bad:
    die("mismatch " + " ".join(bad), 1)
print(f"MODEL {cell} PASS rows={len(rows)}")
