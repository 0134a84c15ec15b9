"""flow/model_timing.py -- a cell model's specify numbers against the Liberty (called by flow/model_check.py).

  python3 flow/model_check.py CELL --timing LIB [--model cells/CELL/CELL.v] [--spec cells/CELL/CELL.spec]
  python3 flow/model_check.py CELL --timing-report FILE [--model ...] [--spec ...]

The expected values are OpenSTA's (report_dcalc) on LIB for one instance of CELL, every input at the reference
slew lib_check.REF_SLEW and every output loaded with lib_check.REF_LOAD: the delay of every arc (from pin and
edge, to pin and edge) and the limit of every timing check (setup, hold, min pulse width).  With --timing-report
OpenSTA's report is read from FILE instead (the gate's fixtures, tests/cases/gates/model_timing/).
  delays   The model runs in Icarus with its specify paths on (iverilog -gspecify), driven from the spec's roles:
           a combinational cell's inputs one at a time in Gray order; a clocked cell's clock (and its complement)
           every PHASE_PS with the data inputs changing between edges (DATA, rotated per input).  Every 0/1 change
           of an output is timed from the latest change of a pin the Liberty times that output from; its delay
           must be the arc's, and every arc must be seen at least once.
  limits   Icarus parses $setuphold, $setup, $hold and $width and checks none of them ("Timing checks are not
           supported"), so each limit is read from the model's text and held to the Liberty's: every timing check
           of the Liberty must be in the model with both edges named, and every check of the model in the Liberty.
Each number must be within half the model's time precision (`timescale .../1ps: 0.5 ps) of OpenSTA's value: what
the model can hold of it.  Prints `MODEL_TIMING CELL PASS|FAIL <items>`; exit 1 if an item is off, missing or
unseen, 2 if an input cannot be read or a tool fails.
"""
import os, re, shutil, subprocess, tempfile

import lib_check, measure, model_arcs, model_x

PHASE_PS = 5000
DATA = "1001101011110000"       # data before the first edge, then after each edge in turn: every edge kind sees
EDGES = len(DATA)               # each output direction (a de Bruijn-like run of both values, kept and changed)
EDGE = {"posedge": "^", "negedge": "v"}


class Bad(Exception):
    pass


# ---- expected: OpenSTA on the Liberty ---------------------------------------------------------------------------
def sta_values(lib, cell, ins, outs, workdir):
    """(delays, checks) of one CELL on LIB at the reference point, as OpenSTA reports them (read_report)"""
    return read_report(sta_report(lib, cell, ins, outs, workdir), "OpenSTA report_dcalc on %s" % lib)


def sta_report(lib, cell, ins, outs, workdir):
    """OpenSTA's report_dcalc text of every arc and check of one CELL on LIB at the reference point (workdir/top.v:
    module top, instance u1)"""
    if shutil.which("sta") is None:
        raise Bad("OpenSTA (sta) is not on PATH")
    ports = ins + outs
    v = os.path.join(workdir, "top.v")
    open(v, "w").write("module top (%s);\n  input %s;\n  output %s;\n  %s u1 (%s);\nendmodule\n" % (
        ", ".join(ports), ", ".join(ins), ", ".join(outs), cell, ", ".join(".%s(%s)" % (p, p) for p in ports)))
    tcl = ["read_liberty %s" % os.path.abspath(lib), "read_verilog %s" % v, "link_design top",
           "set_input_transition %s [all_inputs]" % lib_check.REF_SLEW,
           "set_load %s [all_outputs]" % lib_check.REF_LOAD]
    for a in ins:
        for b in ports:
            for m in ("-max", "-min"):
                tcl.append("report_dcalc -from [get_pins u1/%s] -to [get_pins u1/%s] %s -digits 6" % (a, b, m))
    tcl.append('puts "@@end"')
    f = os.path.join(workdir, "dcalc.tcl")
    open(f, "w").write("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", f], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       errors="replace")
    bad = [l for l in p.stdout.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    if p.returncode != 0 or bad or "@@end" not in p.stdout:
        raise Bad("OpenSTA on %s: exit %d%s" % (lib, p.returncode, ": " + bad[0][:160] if bad else
                                                 "" if "@@end" in p.stdout else ", did not finish"))
    return p.stdout


def read_report(text, where):
    """OpenSTA's report_dcalc blocks -> ({(from, edge, to, edge): ns}, {(kind, ref, edge, pin, edge): ns});
    a width check is (width, pin, edge, pin, edge)."""
    delays, checks = {}, {}
    kind, arc = None, None
    for n, line in enumerate(text.splitlines(), 1):
        m = re.match(r"Arc type: (.*)$", line)
        if m:
            kind, arc = m.group(1).strip(), None
            continue
        m = re.match(r"(\w+) ([\^v]) -> (\w+) ([\^v])$", line.strip())
        if m:
            arc = m.groups()
            continue
        m = re.match(r"(Delay|Check) = (-?[0-9.]+(?:e-?\d+)?)$", line.strip())
        if not m:
            if re.match(r"(Delay|Check) =", line.strip()):
                raise Bad("%s:%d: cannot read %r" % (where, n, line.strip()))
            continue
        if kind is None or arc is None:
            raise Bad("%s:%d: a value before its arc" % (where, n))
        v = float(m.group(2))
        if m.group(1) == "Delay":
            key, into = arc, delays
        elif kind in ("setup", "hold", "width"):
            key, into = (kind,) + arc, checks
        else:
            raise Bad("%s:%d: a check of kind %r (setup, hold and width are read)" % (where, n, kind))
        if key in into and abs(into[key] - v) > 1e-9:
            raise Bad("%s:%d: two values for %s: %g and %g" % (where, n, show(key), into[key], v))
        into[key] = v
    if not delays:
        raise Bad("%s: no delay in the report" % where)
    return delays, checks


def show(key):
    if key[0] in ("setup", "hold", "width"):
        return "%s(%s%s,%s%s)" % key
    return "%s%s->%s%s" % key


# ---- the model's own limits ---------------------------------------------------------------------------------------
def model_limits(path, cell):
    """({(kind, ref, edge, pin, edge): ns}, time unit in ns, precision in ns) from the model's text"""
    text = open(path).read()
    m = re.search(r"`timescale\s+1\s*(ns|ps)\s*/\s*1\s*(ns|ps|fs)\b", text)
    if not m:
        raise Bad("%s: no `timescale 1ns|1ps / 1ns|1ps|1fs" % path)
    unit = {"ns": 1.0, "ps": 1e-3}[m.group(1)]
    prec = {"ns": 1.0, "ps": 1e-3, "fs": 1e-6}[m.group(2)]
    text, start, end = model_arcs.module_body(text, cell, path)
    limits = {}
    ev = r"(posedge|negedge)\s+(\w+)"
    num = r"(-?[0-9.]+)"
    for st in re.findall(r"\$\w+\s*\([^;]*\)\s*;", text[start:end]):
        s = " ".join(st.split())
        m = re.match(r"\$setuphold\s*\(\s*%s\s*,\s*%s\s*,\s*%s\s*,\s*%s\s*\)\s*;$" % (ev, ev, num, num), s)
        if m:
            re_, r, de, d = m.group(1, 2, 3, 4)
            items = [("setup", float(m.group(5))), ("hold", float(m.group(6)))]
        else:
            m1 = re.match(r"\$setup\s*\(\s*%s\s*,\s*%s\s*,\s*%s\s*\)\s*;$" % (ev, ev, num), s)
            m2 = re.match(r"\$hold\s*\(\s*%s\s*,\s*%s\s*,\s*%s\s*\)\s*;$" % (ev, ev, num), s)
            m3 = re.match(r"\$width\s*\(\s*%s\s*,\s*%s\s*\)\s*;$" % (ev, num), s)
            if m1:
                de, d, re_, r = m1.group(1, 2, 3, 4)
                items = [("setup", float(m1.group(5)))]
            elif m2:
                re_, r, de, d = m2.group(1, 2, 3, 4)
                items = [("hold", float(m2.group(5)))]
            elif m3:
                # a pulse from this edge to the next one of the same pin
                re_, r = m3.group(1, 2)
                de, d = ("negedge" if re_ == "posedge" else "posedge"), r
                items = [("width", float(m3.group(3)))]
            else:
                raise Bad("%s: cannot check %r (each limit needs both events with an edge and a number)" % (path, s))
        for kind, v in items:
            key = (kind, r, EDGE[re_], d, EDGE[de])
            if key in limits:
                raise Bad("%s: %s given twice" % (path, show(key)))
            limits[key] = v * unit
    return limits, unit, prec


# ---- the model's delays, in Icarus --------------------------------------------------------------------------------
def stimulus(cell, spec):
    """(inputs, outputs, [(time ps, pin, value)]) from the spec's roles"""
    sp = measure.read_spec(spec)
    ins, outs = sp.get("inputs", "").split(), sp.get("outputs", "").split()
    try:
        c = model_x.roles(cell, spec)
    except model_x.Bad as e:
        raise Bad(str(e))
    ev = []
    if c is None:
        # Gray order twice over: every input changes both ways with every setting of the others
        n = len(ins)
        ev += [(0, p, 0) for p in ins]
        prev = 0
        for k in range(1, 2 * (1 << n) + 1):
            g = (k ^ (k >> 1)) % (1 << n)
            diff = g ^ prev
            for j, p in enumerate(ins):
                if diff >> j & 1:
                    ev.append((k * PHASE_PS, p, g >> j & 1))
            prev = g
        return ins, outs, ev
    ev.append((0, c.clock, c.rest))
    if c.clock_c:
        ev.append((0, c.clock_c, 1 - c.rest))
    for j, d in enumerate(c.datas):
        ev.append((0, d, int(DATA[j % EDGES])))
    for k in range(EDGES):
        t = (k + 1) * PHASE_PS
        v = c.rest ^ ((k + 1) & 1)
        ev.append((t, c.clock, v))
        if c.clock_c:
            ev.append((t, c.clock_c, 1 - v))
        for j, d in enumerate(c.datas):
            ev.append((t + PHASE_PS // 2, d, int(DATA[(j + k + 1) % EDGES])))
    return ins, outs, ev


def simulate(cell, model, ins, outs, events, workdir):
    """[(time ps, pin, value)] of every pin change in Icarus (-gspecify), inputs and outputs"""
    L = ["`timescale 1ps/1ps", "module tb;"]
    L += ["  reg %s;" % p for p in ins] + ["  wire %s;" % o for o in outs]
    L.append("  %s u1 (%s);" % (cell, ", ".join(".%s(%s)" % (p, p) for p in ins + outs)))
    for p in ins + outs:
        L.append('  always @(%s) $display("E %%0d %s %%b", $time, %s);' % (p, p, p))
    L.append("  initial begin")
    now = 0
    for t, p, v in sorted(events, key=lambda e: e[0]):
        if t > now:
            L.append("    #%d;" % (t - now))
            now = t
        L.append("    %s = 1'b%d;" % (p, v))
    L += ["    #%d $finish;" % PHASE_PS, "  end", "endmodule", ""]
    tb, exe = os.path.join(workdir, "tb.v"), os.path.join(workdir, "tb.vvp")
    open(tb, "w").write("\n".join(L))
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", exe, tb, model], capture_output=True, text=True)
    if r.returncode != 0:
        raise Bad("iverilog -gspecify: %s" % (r.stderr.strip().splitlines() or ["failed"])[0])
    r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
    if r.returncode != 0:
        raise Bad("vvp: %s" % r.stderr.strip()[:200])
    out, done = [], False
    for line in r.stdout.splitlines():
        f = line.split()
        if f[:1] == ["E"] and len(f) == 4:
            out.append((int(f[1]), f[2], f[3]))
        elif re.match(r"\S+:\d+: \$finish called at \d+ ", line):
            done = True
        elif line.strip():
            raise Bad("unexpected simulator output: %s" % line[:120])
    if not done:
        raise Bad("the simulation did not reach its end")
    return out


def latest_change(seen):
    """the latest of (time, pin, edge) input changes: Icarus times an output change by the path from the input
    that changed last"""
    return max(seen)


def measured_delays(changes, ins, outs, delays):
    """{(from, edge, to, edge): [ps ...]} and the output changes no arc explains"""
    srcs = {o: list(dict.fromkeys(k[0] for k in delays if k[2] == o)) for o in outs}
    last, prev, got, lost = {}, {}, {}, []
    for t, p, v in changes:
        old = prev.get(p)
        prev[p] = v
        if v not in ("0", "1") or old not in ("0", "1"):
            continue                                         # a change from or to x/z has no delay
        d = "^" if v == "1" else "v"
        if p in ins:
            last[p] = (t, d)
            continue
        seen = [(last[s][0], s, last[s][1]) for s in srcs[p] if s in last]
        if not seen:
            lost.append("%s%s at %g ns with no change of %s before" % (p, d, t / 1000, "/".join(srcs[p]) or
                                                                            "a pin the Liberty times it from"))
            continue
        ts, s, sd = latest_change(seen)
        got.setdefault((s, sd, p, d), []).append(t - ts)
    return got, lost


# ---- the verdict ----------------------------------------------------------------------------------------------
def within(model_ns, lib_ns, prec_ns):
    """the gate: the model's number holds the Liberty's to its own precision (at most half a step off)"""
    return abs(model_ns - lib_ns) <= prec_ns / 2 + 1e-12


def main(cell, argv):
    opts = {"--timing": None, "--timing-report": None, "--model": "cells/%s/%s.v" % (cell, cell),
            "--spec": "cells/%s/%s.spec" % (cell, cell)}
    i = 0
    while i < len(argv):
        if argv[i] in opts and i + 1 < len(argv):
            opts[argv[i]] = argv[i + 1]
            i += 2
        else:
            print("MODEL_TIMING %s FAIL bad argument %s" % (cell, argv[i]))
            return 2
    lib, report, model, spec = opts["--timing"], opts["--timing-report"], opts["--model"], opts["--spec"]
    if (lib is None) == (report is None):
        print("MODEL_TIMING %s FAIL give one of --timing LIB and --timing-report FILE" % cell)
        return 2
    try:
        for f in (lib or report, model, spec):
            if not os.path.isfile(f):
                raise Bad("%s is missing" % f)
        ins, outs, events = stimulus(cell, spec)
        limits, unit, prec = model_limits(model, cell)
        with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as tmp:
            delays, checks = read_report(open(report).read(), report) if report else \
                sta_values(lib, cell, ins, outs, tmp)
            changes = simulate(cell, model, ins, outs, events, tmp)
    except (Bad, OSError, ValueError, measure.DeckError) as e:
        print("MODEL_TIMING %s FAIL %s" % (cell, e))
        return 2
    got, lost = measured_delays(changes, ins, outs, delays)
    bad, good = list(lost), []
    for key in sorted(delays):
        lib_ps = delays[key] * 1e3
        ps = sorted(set(got.get(key, [])))
        if not ps:
            bad.append("%s never seen in Icarus (Liberty %.2f ps)" % (show(key), lib_ps))
        elif any(not within(x * 1e-3, delays[key], prec) for x in ps):
            bad.append("%s %s ps in Icarus, Liberty %.2f ps" % (show(key), "/".join("%d" % x for x in ps), lib_ps))
        else:
            good.append("%s %s ps (%.2f)" % (show(key), "/".join("%d" % x for x in ps), lib_ps))
    for key in sorted(set(got) - set(delays)):
        bad.append("%s in Icarus, no such arc in the Liberty" % show(key))
    for key in sorted(checks):
        if key not in limits:
            bad.append("%s not in the model (Liberty %.2f ps)" % (show(key), checks[key] * 1e3))
        elif not within(limits[key], checks[key], prec):
            bad.append("%s %.1f ps in the model, Liberty %.2f ps" % (show(key), limits[key] * 1e3, checks[key] * 1e3))
        else:
            good.append("%s %.0f ps (%.2f)" % (show(key), limits[key] * 1e3, checks[key] * 1e3))
    for key in sorted(set(limits) - set(checks)):
        bad.append("%s in the model, no such check in the Liberty" % show(key))
    head = "MODEL_TIMING %s %s at %.1f ps, %g fF, within %g ps:" % (
        cell, "FAIL" if bad else "PASS", lib_check.REF_SLEW * 1e3, lib_check.REF_LOAD * 1e3, prec * 1e3 / 2)
    print("%s %s" % (head, "; ".join(bad) if bad else ", ".join(good)))
    return 1 if bad else 0
