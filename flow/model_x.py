"""flow/model_x.py -- no X at a cell model's outputs from its first active edge on (called by flow/model_check.py).

  python3 flow/model_check.py CELL --no-x [--model cells/CELL/CELL.v]
  python3 flow/model_check.py CELL --no-x --damage x_start --out FILE   (damaged model copy)

A cell with a clock (spec lib_class latch, flipflop or pulsegen; its pins' roles as flow/measure.py's Cell reads
them: lib_clock, lib_clock_complement driven as the clock's inverse, every other input data) whose inputs are
known from time 0 (clock at rest: 0, or 1 for a latch with lib_clock_active = low; data known) must give 0 or 1
on every output from its first active edge on (flipflop, pulsegen: an edge of lib_clock_edges; latch: the edge
into lib_clock_active).  A simulation can start a model two ways, so Icarus runs one copy of it each way:
  held  the inputs are declared with their values: no event at time 0, the model must take them as its
        start.  First edge 0.1 ns after time 0, sooner than any delay inside a model (dpgen PW 0.52 ns).
  set   the inputs are assigned at time 0: the model may see X -> 0, an edge from X, and answer X for up to
        its own delays.  First edge one phase later.
In each copy the clock toggles every phase (5 ns, or the spec's clk_phase_ps if longer) for EDGES edges, and the
data inputs change half a phase after each edge (PATTERN: both values, kept and changed, at every kind of edge).
From the first active edge on, every output is sampled 1 ps after each edge, 1 ps after each data change and
1 ps before the next edge, and any change to x/z in between fails too.  The model is compiled as it is and with
its specify paths on (iverilog -gspecify); with them an output takes its first known value a path delay after the
first active edge, so that edge's first sample is taken 1 ps before the data change that follows it instead.
Prints `MODEL_X CELL PASS ...`; `MODEL_X CELL FAIL undefined: ...` (exit 1); `MODEL_X CELL NA <why>` (exit 0:
a combinational cell has no clock); `MODEL_X CELL FAIL <why>` (exit 2: bad input, no simulation).

Damaged copy x_start: the model's start value of its previous-clock register (its first statement
`REG = <lib_clock>;`) replaced by 1'bx, as the detff models had it before this check.  A flipflop or pulsegen
model must have one (it tells an edge from X by the clock's previous value); a latch is level-sensitive and
keeps none (NA).
"""
import os, re, subprocess, tempfile

import measure

EDGES = 8
PATTERN = "10011010"       # data before the first edge, then after each edge in turn (rotated per data input)
PHASE_PS = 5000
HELD_FIRST_PS = 100


class Bad(Exception):
    pass


def roles(cell, path=None):
    """measure.Cell of the spec (cells/CELL/CELL.spec, or PATH; no netlist: the spec's pins are the ports), or None
    for a combinational cell"""
    path = path or "cells/%s/%s.spec" % (cell, cell)
    if not os.path.isfile(path):
        raise Bad("%s is missing" % path)
    try:
        sp = measure.read_spec(path)
        ports = sp.get("inputs", "").split() + sp.get("outputs", "").split() + list(measure.SUPPLIES)
        c = measure.Cell(cell, path, [], ports=ports)
    except measure.DeckError as e:
        raise Bad(str(e))
    if c.cls == "combinational":
        if "lib_clock" in sp:
            raise Bad("%s: lib_clock on a combinational cell" % path)
        return None
    c.phase = max(PHASE_PS, int(float(sp.get("clk_phase_ps", 0))))
    c.rest = 1 if c.cls == "latch" and c.active == "low" else 0
    if c.cls == "latch":
        c.active_edges = ["rise" if c.active == "high" else "fall"]
    else:
        c.active_edges = c.edges
    c.datas = [p for p in c.inputs if p not in (c.clock, c.clock_c)]
    return c


def edge_kind(c, k):
    """'rise' or 'fall': edge k of the clock (k = 0 leaves the rest level)"""
    return "rise" if (c.rest ^ ((k + 1) & 1)) else "fall"


def testbench(c, cell, specify=False):
    first = next(k for k in range(EDGES) if edge_kind(c, k) in c.active_edges)
    L = ["`timescale 1ps/1ps", "module tb;"]
    for tag, t0 in (("held", HELD_FIRST_PS), ("set", c.phase)):
        sig = {p: "%s_%s" % (p, tag) for p in c.inputs + c.outputs}
        start = {c.clock: c.rest}
        if c.clock_c:
            start[c.clock_c] = 1 - c.rest
        for j, d in enumerate(c.datas):
            start[d] = int(PATTERN[j % len(PATTERN)])
        for p in c.inputs:
            L.append("  reg %s%s;" % (sig[p], " = 1'b%d" % start[p] if tag == "held" else ""))
        L += ["  wire %s;" % sig[o] for o in c.outputs]
        L.append("  reg arm_%s = 1'b0;" % tag)
        L.append("  %s u_%s (%s);" % (cell, tag, ", ".join(".%s(%s)" % (p, sig[p]) for p in c.inputs + c.outputs)))
        for o in c.outputs:
            L.append('  always @(%s) if (arm_%s && %s !== 1\'b0 && %s !== 1\'b1) $display("XCHG %s %s %%0t %%b", $time, %s);'
                     % (sig[o], tag, sig[o], sig[o], tag, o, sig[o]))
        ev = []                                             # (time ps, order, statement)
        if tag == "set":
            ev += [(0, 0, "%s = 1'b%d;" % (sig[p], v)) for p, v in start.items()]

        def sample(t, k, where):
            return [(t, 3, '$display("S %s %d %s %s %%b", %s);' % (tag, k, where, o, sig[o])) for o in c.outputs]
        for k in range(EDGES):
            t = t0 + k * c.phase
            v = c.rest ^ ((k + 1) & 1)
            if k == first:
                ev.append((t, 1, "arm_%s = 1'b1;" % tag))
            ev.append((t, 2, "%s = 1'b%d;" % (sig[c.clock], v)))
            if c.clock_c:
                ev.append((t, 2, "%s = 1'b%d;" % (sig[c.clock_c], 1 - v)))
            for j, d in enumerate(c.datas):
                ev.append((t + c.phase // 2, 2, "%s = 1'b%s;" % (sig[d], PATTERN[(j + k + 1) % len(PATTERN)])))
            if k >= first:
                # with specify paths an output takes its first known value its path delay after the first active
                # edge: that edge's sample is taken just before the data change instead
                settle = specify and k == first
                ev += sample(t + c.phase // 2 - 1, k, "settled") if settle else sample(t + 1, k, "edge")
                ev += sample(t + c.phase // 2 + 1, k, "data")
                ev += sample(t + c.phase - 1, k, "next")
        ev.sort(key=lambda e: (e[0], e[1]))
        L.append("  initial begin")
        now = 0
        for t, _, st in ev:
            if t > now:
                L.append("    #%d;" % (t - now))
                now = t
            L.append("    " + st)
        L.append("  end")
    L += ["endmodule", ""]
    return "\n".join(L), first


def describe(c, tag, k, where):
    t0 = HELD_FIRST_PS if tag == "held" else c.phase
    t = t0 + k * c.phase
    if where == "edge":
        return "1 ps after %s %s at %g ns" % (c.clock, edge_kind(c, k), t / 1000)
    if where == "settled":
        return "1 ps before %s changed, after %s %s at %g ns" % ("/".join(c.datas), c.clock, edge_kind(c, k), t / 1000)
    if where == "data":
        return "1 ps after %s changed at %g ns" % ("/".join(c.datas), (t + c.phase // 2) / 1000)
    return "1 ps before %s %s at %g ns" % (c.clock, edge_kind(c, k + 1), (t + c.phase) / 1000)


def damage(cell, c, model, out):
    """x_start: the first `REG = <clock>;` made `REG = 1'bx;`; (line, None) or (None, NA reason)"""
    if c.cls == "latch":
        return None, "x_start: a latch is level-sensitive and keeps no previous value of %s" % c.clock
    text = open(model).read()
    m = re.search(r"^([ \t]*)([A-Za-z_]\w*)\s*=\s*%s\s*;" % re.escape(c.clock), text, re.M)
    if not m:
        raise Bad("%s: no start value of a previous-%s register (a statement `REG = %s;`)" % (model, c.clock, c.clock))
    new = "%s%s = 1'bx;" % (m.group(1), m.group(2))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    open(out, "w").write("// damaged copy made by flow/model_check.py --no-x --damage x_start\n"
                         + text[:m.start()] + new + text[m.end():])
    return "%s -> %s" % (m.group(0).strip(), new.strip()), None


def simulate(tb, model, specify):
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as tmp:
        f, exe = os.path.join(tmp, "tb.v"), os.path.join(tmp, "sim.vvp")
        open(f, "w").write(tb)
        r = subprocess.run(["iverilog", "-g2012"] + (["-gspecify"] if specify else []) + ["-o", exe, f, model],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise Bad("iverilog%s: %s" % (" -gspecify" if specify else "",
                                          (r.stderr.strip().splitlines() or ["failed"])[0]))
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        if r.returncode != 0:
            raise Bad("vvp: %s" % r.stderr.strip()[:200])
    return r.stdout.splitlines()


def main(cell, argv):
    model, dmg, out = "cells/%s/%s.v" % (cell, cell), None, None
    i = 0
    while i < len(argv):
        if argv[i] in ("--model", "--damage", "--out") and i + 1 < len(argv):
            if argv[i] == "--model":
                model = argv[i + 1]
            elif argv[i] == "--damage":
                dmg = argv[i + 1]
            else:
                out = argv[i + 1]
            i += 2
        else:
            print("MODEL_X %s FAIL bad argument %s" % (cell, argv[i]))
            return 2
    try:
        c = roles(cell)
        if c is None:
            print("MODEL_X %s NA lib_class combinational: no clock or pulse input" % cell)
            return 0
        if not os.path.isfile(model):
            raise Bad("%s is missing" % model)
        if dmg:
            if dmg != "x_start" or not out:
                raise Bad("--damage x_start --out FILE (got %s)" % dmg)
            what, na = damage(cell, c, model, out)
            if na:
                print("MODEL_X %s NA %s" % (cell, na))
            else:
                print("MODEL_X %s DAMAGED x_start -> %s (%s)" % (cell, out, what))
            return 0
        bad, n = [], 0
        for specify in (False, True):
            tb, first = testbench(c, cell, specify)
            for line in simulate(tb, model, specify):
                f = line.split()
                if f[:1] == ["S"] and len(f) == 6:
                    n += 1
                    if f[5] not in ("0", "1"):
                        bad.append("%s %s=%s %s%s" % (f[1], f[4], f[5], describe(c, f[1], int(f[2]), f[3]),
                                                      " (-gspecify)" if specify else ""))
                elif f[:1] == ["XCHG"] and len(f) == 5:
                    bad.append("%s %s=%s at %g ns%s" % (f[1], f[2], f[4], int(f[3]) / 1000,
                                                        " (-gspecify)" if specify else ""))
                else:
                    raise Bad("unexpected simulator output: %s" % line[:120])
    except (Bad, OSError, ValueError) as e:
        print("MODEL_X %s FAIL %s" % (cell, e))
        return 2
    want = 2 * 2 * (EDGES - first) * 3 * len(c.outputs)
    if n != want:
        print("MODEL_X %s FAIL the model printed %d samples, expected %d" % (cell, n, want))
        return 2
    if bad:
        print("MODEL_X %s FAIL undefined: %s%s" % (cell, "; ".join(bad[:4]), " ..." if len(bad) > 4 else ""))
        return 1
    print("MODEL_X %s PASS clock=%s(%s)%s data=%s outputs=%s starts=held,set first_active=%s samples=%d" % (
        cell, c.clock, "/".join(c.active_edges), " complement=" + c.clock_c if c.clock_c else "",
        ",".join(c.datas) or "-", ",".join(c.outputs), edge_kind(c, first), n))
    return 0
