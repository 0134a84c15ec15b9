#!/usr/bin/env python3
"""flow/lib_check.py -- checks on a generated Liberty file.  Each prints one verdict line per cell
(`LIBCHECK <check> <cell> PASS|FAIL ...`) and exits 1 if any failed.

  sta    LIB --cells C... [--out DIR]          (a) OpenSTA reads LIB and times a path through each cell
                                               (a tiny generated Verilog netlist per cell)
  interp LIB --cells C... [--spec-dir cells] [--netlist C=FILE] [--out DIR] [--sims FILE]
                                               (b) every delay, transition, internal power, capacitance,
                                               setup, hold and min_pulse_width entry of each cell against a
                                               simulation of its own (flow/lib_resim.py, which imports nothing
                                               of the characterizer; the record in OUT/CELL.sims.json), within
                                               the tolerance of each kind (TOLERANCE); tables off their grid.
                                               --sims: compare with the records of that file ({cell}: each
                                               cell), simulate nothing
  damage LIB --out DAMAGED --kind timing [--cells C...]
                                               write a copy with every timing group of every cell deleted
  equal  COMMITTED GENERATED                   (c) content equality, with a unified diff on failure
                                               (flow/committed.py; its damaged copies: tests/committed_damage.py)
  parse  LIB                                   parse only (prints cells)

The Liberty reader here is a small generic parser (groups, simple and complex attributes).
"""
import argparse, json, os, re, shutil, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import committed as committed_file



# ---- a small Liberty parser ----------------------------------------------------------------------
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups, self.complex = kind, args, {}, [], {}

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def __repr__(self):
        return "%s(%s)" % (self.kind, ",".join(self.args))


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    pos = 0
    n = len(text)
    while pos < n:
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                return
            raise ValueError("liberty: cannot read at offset %d: %r" % (pos, text[pos:pos + 40]))
        pos = m.end()
        if m.group(1) or m.group(3):
            continue
        if m.group(2):
            yield ("str", m.group(2)[1:-1])
        elif m.group(4):
            yield (m.group(4), m.group(4))
        else:
            yield ("id", m.group(5))


def parse(text):
    toks = list(tokens(text))
    i = 0

    def peek(k=0):
        return toks[i + k] if i + k < len(toks) else (None, None)

    def group_body(g):
        nonlocal i
        while True:
            t, v = peek()
            if t == "}":
                i += 1
                return
            if t is None:
                raise ValueError("liberty: unexpected end of file in %r" % g)
            if t != "id":
                raise ValueError("liberty: unexpected %r in %r" % (v, g))
            name = v
            i += 1
            t, v = peek()
            if t == ":":
                i += 1
                vals = []
                while peek()[0] not in (";", "}", None):
                    vals.append(peek()[1])
                    i += 1
                    if peek()[0] == "id" and peek(1)[0] == ":" :
                        break
                if peek()[0] == ";":
                    i += 1
                g.attrs[name] = " ".join(vals)
            elif t == "(":
                i += 1
                args = []
                while peek()[0] != ")":
                    if peek()[0] is None:
                        raise ValueError("liberty: unclosed ( after %s" % name)
                    if peek()[0] != ",":
                        args.append(peek()[1])
                    i += 1
                i += 1
                if peek()[0] == "{":
                    i += 1
                    sub = Group(name, args)
                    g.groups.append(sub)
                    group_body(sub)
                else:
                    if peek()[0] == ";":
                        i += 1
                    g.complex.setdefault(name, []).append(args)
            else:
                raise ValueError("liberty: expected ':' or '(' after %s, got %r" % (name, v))

    t, v = peek()
    if v != "library":
        raise ValueError("liberty: the file does not start with library(...)")
    i += 1
    if peek()[0] != "(":
        raise ValueError("liberty: library without a name")
    i += 1
    args = []
    while peek()[0] != ")":
        args.append(peek()[1])
        i += 1
    i += 2                                   # ) {
    lib = Group("library", args)
    group_body(lib)
    return lib


def floats(s):
    return [float(x) for x in s.replace("\\", " ").replace(",", " ").split()]


def table(g):
    i1 = floats(g.complex["index_1"][0][0])
    i2 = floats(g.complex["index_2"][0][0]) if "index_2" in g.complex else None
    rows = [floats(r) for r in g.complex["values"][0]]
    return i1, i2, rows


def bilinear(i1, i2, rows, x, y):
    def seg(ax, v):
        if not (ax[0] <= v <= ax[-1]):
            raise ValueError("point %g outside the table axis %s..%s" % (v, ax[0], ax[-1]))
        for k in range(len(ax) - 1):
            if ax[k] <= v <= ax[k + 1]:
                return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    j, u = seg(i1, x)
    k, t = seg(i2, y)
    a, b = rows[j][k], rows[j][k + 1]
    c, d = rows[j + 1][k], rows[j + 1][k + 1]
    return (1 - u) * (1 - t) * a + (1 - u) * t * b + u * (1 - t) * c + u * t * d


# The reference point of the datasheets and the models' specify numbers: an input slew that is a grid point of the
# kit's slew axis, and 5 fF.
REF_SLEW, REF_LOAD = 0.0531329, 0.005            # ns, pF


def at(tab, slew=REF_SLEW, load=REF_LOAD):
    """a table's value at (slew, load) by bilinear interpolation; a one-axis table (a constraint by the related
    pin's slew) at slew; a load outside the table's axis is taken at the axis' end"""
    i1, i2, rows = table(tab)
    if i2 is None:
        return bilinear(i1, [0.0, 1.0], [[r, r] for r in rows[0]], slew, 0.0) if len(rows) == 1 else None
    return bilinear(i1, i2, rows, slew, min(max(load, i2[0]), i2[-1]))


def cells_of(lib):
    return {g.args[0]: g for g in lib.find("cell")}


# ---- (b) the Liberty's entries against a simulation of their own ---------------------------------------------------
# Every entry's kind and its tolerance: |lib - sim| may be at most REL x |sim| or FLOOR, whichever is larger
# (flow/README-char.md says why these).  The simulation is flow/lib_resim.py's: it imports nothing of the
# characterizer, so a fault of the code that wrote a table is not repeated by the value the table is held to.
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition", "fall_transition": "transition",
        "rise_power": "power", "fall_power": "power", "rise_capacitance": "capacitance",
        "fall_capacitance": "capacitance", "rise_constraint": "constraint", "fall_constraint": "constraint"}
TOLERANCE = {"delay": (0.10, 0.0), "transition": (0.10, 0.0), "power": (0.10, 1e-15), "capacitance": (0.10, 0.0),
             "constraint": (0.10, 0.0)}                     # (REL, FLOOR in s / J / F)
UNIT = {"delay": (1e-9, 1e12, "ps"), "transition": (1e-9, 1e12, "ps"), "power": (1e-12, 1e15, "fJ"),
        "capacitance": (1e-12, 1e15, "fF"), "constraint": (1e-9, 1e12, "ps")}     # (Liberty unit, shown as, name)


def related(g):
    return g.attrs.get("related_pin", "").strip('"')


def liberty_entries(cellg):
    """every entry of a cell that check (b) holds to the simulation: {(pin, group, entry): table group, or the value
    of a capacitance}; group: timing/<related pin>/<timing_type>, power/<related pin>, power/input, capacitance.
    A power table of zeros is left out: a convention fills it (a pulse generator's fall_power and its complement's
    power: the clock event's energy sits on the pulse's rise_power), no simulation."""
    out = {}
    for p in cellg.find("pin"):
        pin = p.args[0]
        if p.attrs.get("direction") == "input":
            for e in ("rise_capacitance", "fall_capacitance"):
                if e in p.attrs:
                    out[(pin, "capacitance", e)] = float(p.attrs[e])
        for g in p.find("timing"):
            grp = "timing/%s/%s" % (related(g), g.attrs.get("timing_type", "combinational"))
            for e in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint",
                      "fall_constraint"):
                for t in g.find(e):
                    out[(pin, grp, e)] = t
        for g in p.find("internal_power"):
            grp = "power/" + (related(g) or "input")
            for e in ("rise_power", "fall_power"):
                for t in g.find(e):
                    if any(v != 0 for r in table(t)[2] for v in r):
                        out[(pin, grp, e)] = t
    return out


def liberty_value(held, point, kind):
    """the Liberty's value (its units) at an entry's point: a constraint at the table's first point, which the point
    must be; a table of delays, transitions or power (one axis for an input pin's power) by interpolation at a point
    strictly between index points; a capacitance as written"""
    if kind == "capacitance":
        return held
    i1, i2, rows = table(held)
    if kind == "constraint":
        if abs(point[0] - i1[0]) > 1e-9 * i1[0] or (i2 and abs(point[1] - i2[0]) > 1e-9 * i2[0]):
            raise ValueError("point (%s) ns is not the table's first point" % ", ".join("%g" % x for x in point))
        return rows[0][0]
    inside = lambda ax, v: any(ax[k] < v < ax[k + 1] for k in range(len(ax) - 1))
    if i2 is None:
        if not inside(i1, point[0]):
            raise ValueError("slew %g ns is not strictly between index points" % point[0])
        return bilinear(i1, [0.0, 1.0], [[r, r] for r in rows[0]], point[0], 0.0)
    if not (inside(i1, point[0]) and inside(i2, point[1])):
        raise ValueError("point (%g ns, %g pF) is not strictly between index points" % tuple(point))
    return bilinear(i1, i2, rows, point[0], point[1])


def outside(lib_v, sim_v, kind):
    """an entry off its simulated value by more than its kind's tolerance"""
    rel, floor = TOLERANCE[kind]
    return abs(lib_v - sim_v) > max(rel * abs(sim_v), floor)


def compare_entries(cellg, rec):
    """check (b) itself: every entry of liberty_entries against the record's simulated value (a record unreadable()
    passed); a constraint's value
    is a bracket (last failing, first passing trial), both ends of which must be within the tolerance (an end open
    is no proof: a failure).  Returns [(kind, off, token)]: token `pin:group:entry=sim/lib<unit>(err)` with `!` on an
    entry off, missing or unread (kind None: an entry of no kind the check knows)."""
    lib = liberty_entries(cellg)
    got = {(e["pin"], e["group"], e["entry"]): e for e in rec["entries"]}
    out = []
    for key in sorted(set(lib) | set(got)):
        name, kind = "%s:%s:%s" % key, KIND.get(key[2])
        if key not in got:
            out.append((kind, True, "%s=not-simulated!" % name)); continue
        if key not in lib:
            out.append((kind, True, "%s=not-in-the-Liberty!" % name)); continue
        e = got[key]
        if kind is None or e.get("kind") != kind:
            out.append((kind, True, "%s=kind-%s!" % (name, e.get("kind")))); continue
        scale, show, unit = UNIT[kind]
        try:
            lib_v = liberty_value(lib[key], e["point"], kind) * scale
        except (ValueError, KeyError, TypeError, IndexError) as x:
            out.append((kind, True, "%s=unread(%s)!" % (name, str(x).replace(" ", "_")))); continue
        ends = e["bracket"] if kind == "constraint" else [e["sim"]]
        if any(t is None for t in ends):
            out.append((kind, True, "%s=open-bracket(%s)/%.2f%s!" % (
                name, "..".join("-" if t is None else "%.2f" % (t * show) for t in ends), lib_v * show, unit)))
            continue
        sim_v = sum(ends) / len(ends)
        bad = any(outside(lib_v, t, kind) for t in ends)
        err = (lib_v - sim_v) / abs(sim_v) if sim_v else float("inf")
        tok = "%s=%.2f/%.2f%s(%+.1f%%)%s" % (name, sim_v * show, lib_v * show, unit, err * 100, "!" if bad else "")
        if kind == "constraint":
            tok += " bracket=%.2f..%.2f%s" % (ends[0] * show, ends[1] * show, unit)
        out.append((kind, bad, tok))
    if not lib:
        out.append((None, True, "no-entry-in-the-Liberty!"))
    return out


def unreadable(rec):
    """why a record of simulated entries cannot be read (None if it can): every entry names its pin, group, entry and
    kind, a point of numbers and a number (sim) or, a constraint, a bracket of two (a number or null each)"""
    num = lambda x: isinstance(x, (int, float)) and not isinstance(x, bool)
    if not isinstance(rec.get("entries"), list) or not rec["entries"]:
        return "no list of entries"
    for n, e in enumerate(rec["entries"], 1):
        if not (isinstance(e, dict) and all(isinstance(e.get(k), str) for k in ("pin", "group", "entry", "kind"))
                and isinstance(e.get("point"), list) and e["point"] and all(num(x) for x in e["point"])):
            return "entry %d: no pin, group, entry, kind or point" % n
        if e["kind"] == "constraint":
            b = e.get("bracket")
            if not (isinstance(b, list) and len(b) == 2 and all(x is None or num(x) for x in b)):
                return "entry %d (%s %s): its bracket is not two numbers or nulls: %r" % (n, e["pin"], e["entry"], b)
        elif not num(e.get("sim")):
            return "entry %d (%s %s): its value is not a number: %r" % (n, e["pin"], e["entry"], e.get("sim"))
    return None


def check_interp(lib_path, cells, spec_dir, out, netlists=None, sims=None):
    """(b) for each cell: simulate (flow/lib_resim.py; the record written to OUT/CELL.sims.json), or with `sims` read
    the record from that file (`{cell}` in it stands for the cell's name): what an earlier run simulated, for a
    damaged copy of the Liberty, or a fixture of the gate (tests/cases/gates/interp)"""
    import lib_resim
    lib = parse(open(lib_path).read())
    cg = cells_of(lib)
    ok = True
    for c in cells:
        name = "LIBCHECK interp %s" % c
        if c not in cg:
            print("%s FAIL not in %s" % (name, lib_path)); ok = False; continue
        if sims:
            try:
                rec = json.load(open(sims.format(cell=c)))
            except (OSError, ValueError) as e:
                print("%s FAIL no simulated values in %s: %s" % (name, sims.format(cell=c), e)); ok = False; continue
            if not isinstance(rec, dict) or rec.get("cell") != c:
                print("%s FAIL %s holds the values of %s" % (name, sims.format(cell=c),
                                                             rec.get("cell") if isinstance(rec, dict) else "nothing"))
                ok = False; continue
        else:
            spec = os.path.join(spec_dir, c, c + ".spec") if os.path.isdir(os.path.join(spec_dir, c)) else \
                os.path.join(spec_dir, c + ".spec")
            net = (netlists or {}).get(c) or "build/ext/%s/%s.pex.spice" % (c, c)
            try:
                rec = lib_resim.simulate(cg[c], lib_path, spec, net, os.path.join(out, c))
            except (lib_resim.Bad, OSError, KeyError, ValueError, IndexError) as e:
                print("%s FAIL simulation: %s: %s" % (name, type(e).__name__, e)); ok = False; continue
            os.makedirs(out, exist_ok=True)
            with open(os.path.join(out, c + ".sims.json.tmp"), "w") as f:
                json.dump(rec, f, indent=1, sort_keys=True)
            os.replace(os.path.join(out, c + ".sims.json.tmp"), os.path.join(out, c + ".sims.json"))
        bad = unreadable(rec)
        if bad:
            print("%s FAIL %s: %s" % (name, sims.format(cell=c) if sims else os.path.join(out, c + ".sims.json"), bad))
            ok = False; continue
        items = compare_entries(cg[c], rec)
        good = not any(bad for kind, bad, tok in items)
        ok &= good
        print("%s %s %d entries at %s C, %s V (sim/lib): %s" % (name, "PASS" if good else "FAIL", len(items),
              rec.get("temperature"), rec.get("voltage"), " ".join(tok for kind, bad, tok in items)))
        for kind in sorted({k or "unknown" for k, bad, tok in items}):
            mine = [(bad, tok) for k, bad, tok in items if (k or "unknown") == kind]
            print("%s/%s %s %d entries: %s" % (name, kind, "FAIL" if any(b for b, t in mine) else "PASS", len(mine),
                                               " ".join(t for b, t in mine)))
    return ok


# ---- damaged copies -----------------------------------------------------------------------------
def damage(lib_path, out, kind, cells=None):
    """a copy of LIB with every timing group of CELLS (default: every cell) removed (kind `timing`, the only one)"""
    text = open(lib_path).read()
    cg = cells_of(parse(text))
    lines = text.split("\n")
    done, out_lines, cur_cell, i = [], [], None, 0
    while i < len(lines):
        s = lines[i].strip()
        m = re.match(r'cell \("([^"]+)"\) \{', s)
        if m:
            cur_cell = m.group(1)
        if kind == "timing" and s == "timing () {" and (not cells or cur_cell in cells):
            d = 0
            while True:                       # drop the whole group
                d += lines[i].count("{") - lines[i].count("}")
                i += 1
                if d == 0:
                    break
            done.append(cur_cell)
            continue
        out_lines.append(lines[i])
        i += 1
    want = set(cells or cg)
    missing = sorted(want - set(done))
    if missing:
        raise SystemExit("lib_check.py damage: nothing damaged in %s" % " ".join(missing))
    tmp = out + ".tmp"
    open(tmp, "w").write("\n".join(out_lines))
    os.replace(tmp, out)
    print("DAMAGE %s %s: %s" % (kind, out, " ".join(sorted(set(done)))))


# ---- (a) OpenSTA ---------------------------------------------------------------------------------
def sta_netlist(cellg, spec):
    """(verilog, tcl body, expected checks) for one cell, from its Liberty pins and spec roles."""
    c = cellg.args[0]
    pins = {p.args[0]: p.attrs.get("direction") for p in cellg.find("pin")}
    ins = sorted(p for p, d in pins.items() if d == "input")
    outs = sorted(p for p, d in pins.items() if d == "output")
    ports = ins + outs
    v = "module top_%s (%s);\n" % (c, ", ".join(ports))
    v += "".join("  input %s;\n" % p for p in ins) + "".join("  output %s;\n" % p for p in outs)
    v += "  %s u1 (%s);\nendmodule\n" % (c, ", ".join(".%s(%s)" % (p, p) for p in ports))
    cls = spec.get("lib_class")
    clk = spec.get("lib_clock")
    t = []
    if cls in ("combinational", "pulsegen") or clk is None:
        # a pulse generator is timed as a data path CLK -> P (a clock on CLK would make P clock network)
        t.append("create_clock -name vclk -period 10")
        ck = "vclk"
    else:
        t.append("create_clock -name clk -period 10 [get_ports %s]" % clk)
        ck = "clk"
    others = [p for p in ins if p != clk or ck == "vclk"]
    if others:
        t.append("set_input_delay 1 -clock %s [get_ports {%s}]" % (ck, " ".join(others)))
    t.append("set_output_delay 1 -clock %s [get_ports {%s}]" % (ck, " ".join(outs)))
    t.append("set_load 0.005 [get_ports {%s}]" % " ".join(outs))
    t.append("set_input_transition 0.05 [all_inputs]")
    checks = []                                   # (tcl command, what must appear)
    if cls == "combinational" or cls == "pulsegen":
        src = clk if cls == "pulsegen" else ins[0]
        for o in outs:
            checks.append(("report_checks -from [get_ports %s] -to [get_ports %s] -digits 4" % (src, o), "u1/%s" % o))
    else:
        q = spec.get("lib_q")
        checks.append(("report_checks -to [get_ports %s] -digits 4" % q, "u1/%s" % q))
        checks.append(("report_checks -to [get_pins u1/%s] -digits 4" % spec["lib_data"], "library setup time"))
        checks.append(("report_checks -to [get_pins u1/%s] -path_delay min -digits 4" % spec["lib_data"],
                       "library hold time"))
        if cls == "flipflop" and spec.get("lib_clock_edges") == "both":
            # a double-edge flop must launch Q from both clock edges
            for e in ("rise", "fall"):
                checks.append(("report_checks -%s_from [get_clocks clk] -to [get_ports %s] -digits 4" % (e, q),
                               "clock clk (%s edge)" % e))
    return v, t, checks


def check_sta(lib_path, cells, spec_dir, out):
    import measure
    os.makedirs(out, exist_ok=True)
    if shutil.which("sta") is None:
        print("LIBCHECK sta - FAIL OpenSTA (sta) is not on PATH")
        return False
    try:
        lib = parse(open(lib_path).read())
    except ValueError as e:
        for c in cells:
            print("LIBCHECK sta %s FAIL cannot parse %s: %s" % (c, lib_path, e))
        return False
    cg = cells_of(lib)
    ok = True
    for c in cells:
        name = "LIBCHECK sta %s" % c
        if c not in cg:
            print("%s FAIL not in %s" % (name, lib_path)); ok = False; continue
        spec_p = os.path.join(spec_dir, c, c + ".spec") if os.path.isdir(os.path.join(spec_dir, c)) else \
            os.path.join(spec_dir, c + ".spec")
        spec = measure.read_spec(spec_p)
        v, t, checks = sta_netlist(cg[c], spec)
        vf = os.path.join(out, c + ".v")
        open(vf, "w").write(v)
        tcl = ["read_liberty %s" % os.path.abspath(lib_path), "read_verilog %s" % os.path.abspath(vf),
               "link_design top_%s" % c] + t
        for k, (cmd, _) in enumerate(checks):
            tcl.append('puts "@@check %d"' % k)
            tcl.append(cmd)
        tcl.append('puts "@@end"')
        tf = os.path.join(out, c + ".tcl")
        open(tf, "w").write("\n".join(tcl) + "\n")
        p = subprocess.run(["sta", "-no_init", "-exit", tf], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, errors="replace")
        log = p.stdout
        open(os.path.join(out, c + ".log"), "w").write(log)
        errs = []
        if p.returncode != 0:
            errs.append("sta exit %d" % p.returncode)
        for ln in log.splitlines():
            if re.search(r"\b(Error|Warning)\b", ln):
                errs.append(ln.strip()[:160])
        if "@@end" not in log:
            errs.append("did not finish")
        parts = re.split(r"@@check (\d+)\n", log)
        found = {}
        for k in range(1, len(parts) - 1, 2):
            found[int(parts[k])] = parts[k + 1]
        arrivals = []
        for k, (cmd, must) in enumerate(checks):
            rep = found.get(k, "")
            if "No paths found" in rep or must not in rep or ("u1/" not in rep):
                errs.append("no path: %s" % cmd.split(" -digits")[0])
                continue
            m = re.search(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+[\^v]\s+u1/\S+\s+\(%s\)\s*$" % re.escape(c), rep, re.M)
            # the cell's own arc delay on the path (0 for a clock pin): some increment on a u1 line must be positive
            incs = [float(x) for x in re.findall(r"^\s*(-?[0-9.]+)\s+-?[0-9.]+\s+[\^v]\s+u1/\S+", rep, re.M)]
            a = re.search(r"^\s*(-?[0-9.]+)\s+data arrival time", rep, re.M)
            if must.startswith("u1/") and not any(x > 0 for x in incs):
                errs.append("path through %s has no positive cell delay" % must)
            if a:
                arrivals.append(float(a.group(1)))
        verdict = "FAIL" if errs else "PASS"
        ok &= not errs
        print("%s %s paths=%d arrivals_ns=%s%s" % (name, verdict, len(checks), ",".join("%.4f" % x for x in arrivals),
                                                    (" errors: " + "; ".join(errs[:3])) if errs else ""))
    return ok


def check_equal(committed, generated):
    return committed_file.equal("LIBCHECK", committed, generated, "make lib")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("sta"); s.add_argument("lib"); s.add_argument("--cells", nargs="+", required=True)
    s.add_argument("--spec-dir", default="cells"); s.add_argument("--out", default="build/libcheck/sta")
    s = sub.add_parser("interp"); s.add_argument("lib"); s.add_argument("--cells", nargs="+", required=True); s.add_argument("--spec-dir", default="cells")
    s.add_argument("--out", default="build/libcheck/interp")
    s.add_argument("--netlist", action="append", default=[], help="CELL=FILE (default build/ext/CELL/CELL.pex.spice)")
    s.add_argument("--sims", help="compare with the values of this file ({cell}: the cell's name) instead of simulating")
    s = sub.add_parser("damage"); s.add_argument("lib"); s.add_argument("--out", required=True)
    s.add_argument("--kind", choices=("timing",), required=True); s.add_argument("--cells", nargs="*")
    s = sub.add_parser("equal"); s.add_argument("committed"); s.add_argument("generated")
    s = sub.add_parser("parse"); s.add_argument("lib")
    a = ap.parse_args()
    if a.cmd == "sta":
        return 0 if check_sta(a.lib, a.cells, a.spec_dir, a.out) else 1
    if a.cmd == "interp":
        nets = {}
        for x in a.netlist:
            c, f = x.split("=", 1)
            nets[c] = f
        return 0 if check_interp(a.lib, a.cells, a.spec_dir, a.out, nets, a.sims) else 1
    if a.cmd == "damage":
        damage(a.lib, a.out, a.kind, a.cells)
        return 0
    if a.cmd == "equal":
        return 0 if check_equal(a.committed, a.generated) else 1
    if a.cmd == "parse":
        lib = parse(open(a.lib).read())
        print(" ".join(sorted(cells_of(lib))))
        return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:                 # a crash is neither a pass nor a verdict (make's stamps read exit 0 and 1)
        import traceback
        traceback.print_exc()
        sys.exit(3)
