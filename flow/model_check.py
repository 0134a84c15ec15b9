#!/usr/bin/env python3
"""Check a cell's Verilog model against the logic its ngspice bench checks the layout for.

usage: python3 flow/model_check.py CELL [--model FILE]
       python3 flow/model_check.py CELL --damage invert_out|stuck_in --out FILE   (damaged model copy)

The bench tests/cases/CELL.sp states what the layout must do (flow/sim.py checks the extracted netlist
against it); this script checks the Verilog model cells/CELL/CELL.v (or --model FILE) against the same
statements in Icarus, so the model, the bench and the layout all say the same thing:
  `*@ FUNCTION OUT = expr`  (combinational): the model is driven through every input combination and each
        output compared with the expression;
  `*@ EXPECT <time> <net> <0|1>`  (hand-made stimuli, sequential cells): the model is driven by the bench's
        own sources `V_<in> <in> 0 PWL(...)` for every `*@ INPUTS` pin, each PWL turned into logic events at its
        50 % crossings (values `0`, `{vdd}` or volts of a 1.8 V supply), and every EXPECT is sampled at its
        time: the model's output must be exactly 0 or 1 as stated (x or z fails).
A bench with both is checked both ways; one with neither is refused (nothing would be checked).
Prints `MODEL CELL PASS ...` or `MODEL CELL FAIL ...`; exit 1 on a mismatch, 2 on bad input.

Damaged copies (so the check is shown to fail; flow/views.mk / tests/run.sh run them): the model's module is
renamed and wrapped by a module of the cell's name that
  invert_out  inverts the first output (spec order of the bench's OUTPUTS);
  stuck_in    ties the first input (the bench's INPUTS order) to 0.
Each must make the check fail (exit 1).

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

usage: python3 flow/model_check.py CELL --timing LIB | --timing-report FILE [--model FILE] [--spec FILE]

With --timing (flow/model_timing.py): the model's specify numbers against OpenSTA's delays and limits on LIB at the
reference point (lib_check.REF_SLEW, REF_LOAD), the delays as Icarus shows them.  Prints `MODEL_TIMING CELL PASS|FAIL
...`.

usage: python3 flow/model_check.py CELL --no-x [--model FILE]
       python3 flow/model_check.py CELL --no-x --damage x_start --out FILE   (damaged model copy)

With --no-x (flow/model_x.py): no x/z at any output from the first active edge on, for a cell with a clock
whose inputs are known from time 0.  Prints `MODEL_X CELL PASS|FAIL|NA ...`.
"""
import os, re, subprocess, sys, tempfile

VDD_NOMINAL = 1.8          # a PWL value given in volts is read against this supply


def die(msg, code=2):
    print(f"MODEL {cell} FAIL {msg}")
    sys.exit(code)


def opt(name):
    if name in sys.argv[2:]:
        i = sys.argv.index(name)
        if i + 1 >= len(sys.argv):
            die(f"{name} needs a value")
        return sys.argv[i + 1]
    return None


cell = sys.argv[1] if len(sys.argv) > 1 else "?"
if len(sys.argv) < 2 or cell.startswith("-"):
    die("usage: model_check.py CELL [--model FILE] | --damage invert_out|stuck_in --out FILE")
if "--no-x" in sys.argv[2:]:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_x
    sys.exit(model_x.main(cell, [a for a in sys.argv[2:] if a != "--no-x"]))
if "--timing" in sys.argv[2:] or "--timing-report" in sys.argv[2:]:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_timing
    sys.exit(model_timing.main(cell, sys.argv[2:]))
if "--lib" in sys.argv[2:]:
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import model_arcs
    sys.exit(model_arcs.main(cell, sys.argv[2:]))
bench = f"tests/cases/{cell}.sp"
model = opt("--model") or f"cells/{cell}/{cell}.v"
if not os.path.isfile(bench):
    die(f"{bench} is missing")


# ---- the bench ---------------------------------------------------------------------------------
def logical_lines(path):
    out = []
    for raw in open(path):
        s = raw.rstrip("\n")
        if s.startswith("+") and out:
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def si(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?s?", s.strip().lower())
    if not m:
        raise ValueError(s)
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
                                None: 1}[m.group(2)]


heads, funcs, expects, pwl = {}, {}, [], {}
for line in logical_lines(bench):
    m = re.match(r"\*@\s+(\w+)\s+(.*)", line)
    if m:
        key, rest = m.group(1).upper(), m.group(2).strip()
        if key in ("INPUTS", "OUTPUTS"):
            heads[key] = rest.split()
        elif key == "FUNCTION":
            out, expr = [s.strip() for s in rest.split("=", 1)]
            funcs[out] = expr
        elif key == "EXPECT":
            t = rest.split()
            try:
                expects.append((si(t[0]), t[1], int(t[2])))
            except (ValueError, IndexError):
                die(f"{bench}: bad EXPECT line: {line.strip()}")
        continue
    m = re.match(r"\s*(V_\w+)\s+(\w+)\s+0\s+PWL\s*\((.*)\)\s*$", line, re.I)
    if m:
        vals = m.group(3).replace(",", " ").split()
        if len(vals) % 2:
            die(f"{bench}: odd number of PWL values in {m.group(1)}")
        pts = []
        for t, v in zip(vals[0::2], vals[1::2]):
            try:
                pts.append((si(t), 1.0 if v.lower() == "{vdd}" else si(v) / VDD_NOMINAL))
            except ValueError:
                die(f"{bench}: cannot read the PWL point ({t}, {v}) of {m.group(1)}")
        pwl[m.group(2)] = pts
ins, outs = heads.get("INPUTS", []), heads.get("OUTPUTS", [])
if not ins or not outs:
    die(f"{bench} needs INPUTS and OUTPUTS")
if funcs and set(funcs) != set(outs):
    die(f"{bench}: a FUNCTION is needed for every output ({' '.join(outs)}) or for none")
if not funcs and not expects:
    die(f"{bench} has neither FUNCTION nor EXPECT lines: nothing would be checked")
for t, net, v in expects:
    if net not in outs or v not in (0, 1):
        die(f"{bench}: EXPECT {net} {v}: not an output of OUTPUTS, or not 0/1")
if expects:
    miss = [i for i in ins if i not in pwl]
    if miss:
        die(f"{bench}: EXPECT needs a PWL source V_<in> for every input; none for {' '.join(miss)}")


def events(pts):
    """(initial level, [(t, level)]) of a PWL in units of vdd: the level changes where it crosses 50 %"""
    lvl = 1 if pts[0][1] > 0.5 else 0
    ev = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            ev.append((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0), 1 if v1 > 0.5 else 0))
    return lvl, ev


# ---- damaged copies ----------------------------------------------------------------------------
dmg = opt("--damage")
if dmg:
    dst = opt("--out") or die("--damage needs --out FILE")
    if dmg not in ("invert_out", "stuck_in"):
        die(f"unknown damage {dmg} (invert_out, stuck_in)")
    text = open(model).read()
    new, n = re.subn(r"\bmodule\s+%s\b" % re.escape(cell), f"module {cell}__orig", text, count=1)
    if n != 1:
        die(f"no module {cell} in {model}")
    conn = []
    for p in ins:
        conn.append(f".{p}(1'b0)" if dmg == "stuck_in" and p == ins[0] else f".{p}({p})")
    for p in outs:
        conn.append(f".{p}({p}_i)" if dmg == "invert_out" and p == outs[0] else f".{p}({p})")
    w = [f"\n// damaged copy made by flow/model_check.py --damage {dmg}",
         f"module {cell} ({', '.join(ins + outs)});",
         "".join(f"  input {p};\n" for p in ins) + "".join(f"  output {p};\n" for p in outs).rstrip("\n")]
    if dmg == "invert_out":
        w += [f"  wire {outs[0]}_i;", f"  assign {outs[0]} = ~{outs[0]}_i;"]
    w += [f"  {cell}__orig u ({', '.join(conn)});", "endmodule", ""]
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    open(dst, "w").write(new + "\n".join(w))
    print(f"MODEL {cell} DAMAGED {dmg} -> {dst}")
    sys.exit(0)

if not os.path.exists(model):
    die(f"{model} is missing")


# ---- simulation --------------------------------------------------------------------------------
def py(expr):
    return expr.replace("!", " not ").replace("~", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")


def run_tb(body):
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as tmp:
        tb = os.path.join(tmp, "tb.v")
        with open(tb, "w") as f:
            f.write("`timescale 1ps/1ps\nmodule tb;\n")
            f.write("".join(f"  reg {i};\n" for i in ins))
            f.write("".join(f"  wire {o};\n" for o in outs))
            f.write(f"  {cell} dut (" + ", ".join(f".{p}({p})" for p in ins + outs) + ");\n")
            f.write(body)
            f.write("endmodule\n")
        exe = os.path.join(tmp, "sim.vvp")
        r = subprocess.run(["iverilog", "-g2012", "-o", exe, tb, model], capture_output=True, text=True)
        if r.returncode != 0:
            die("iverilog: " + (r.stderr.strip().splitlines()[0] if r.stderr.strip() else "failed"))
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    return r.stdout


bad, done = [], []
if funcs:
    body = "  integer k;\n  initial begin\n"
    body += f"    for (k = 0; k < {2 ** len(ins)}; k = k + 1) begin\n"
    body += "".join(f"      {i} = (k >> {len(ins) - 1 - j}) & 1;\n" for j, i in enumerate(ins))
    body += '      #1000 $display("ROW %0d' + " %b" * len(outs) + '", k' + "".join(f", {o}" for o in outs) + ");\n"
    body += "    end\n  end\n"
    rows = [l.split() for l in run_tb(body).splitlines() if l.startswith("ROW ")]
    if len(rows) != 2 ** len(ins):
        die(f"model printed {len(rows)} rows, expected {2 ** len(ins)}", 1)
    for row in rows:
        k = int(row[1])
        env = {i: bool((k >> (len(ins) - 1 - j)) & 1) for j, i in enumerate(ins)}
        for o, got in zip(outs, row[2:]):
            want = "1" if eval(py(funcs[o]), {}, env) else "0"
            if got != want:
                bad.append(f"{o}@{''.join(str(int(env[i])) for i in ins)}={got}/{want}")
    done.append(f"rows={len(rows)}")
if expects:
    sched = []                     # (time ps, order, statement)
    init = []
    for i in ins:
        lvl, ev = events(pwl[i])
        init.append(f"    {i} = 1'b{lvl};\n")
        sched += [(round(t * 1e12), 0, f"{i} = 1'b{v};") for t, v in ev]
    for n, (t, net, v) in enumerate(expects):
        sched.append((round(t * 1e12), 1, f'$display("EXP {n} %b", {net});'))
    sched.sort()
    body = "  initial begin\n" + "".join(init)
    now = 0
    for t, _, st in sched:
        if t > now:
            body += f"    #{t - now};\n"
            now = t
        body += f"    {st}\n"
    body += "  end\n"
    got = dict(l.split()[1:3] for l in run_tb(body).splitlines() if l.startswith("EXP "))
    for n, (t, net, v) in enumerate(expects):
        g = got.get(str(n), "none")
        if g != str(v):
            bad.append(f"{net}@{t * 1e9:g}ns={g}/{v}")
    done.append(f"expects={len(expects)} events={sum(1 for s in sched if s[1] == 0)}")
if bad:
    die("mismatch " + " ".join(bad[:12]) + (" ..." if len(bad) > 12 else ""), 1)
print(f"MODEL {cell} PASS {' '.join(done)}")
