#!/usr/bin/env python3
"""flow/lib_check.py -- checks on a generated Liberty file.  Each prints one verdict line per cell
(`LIBCHECK <check> <cell> PASS|FAIL ...`) and exits 1 if any failed.

  sta    LIB --cells C... [--out DIR]          (a) OpenSTA reads LIB and times a path through each cell
                                               (a tiny generated Verilog netlist per cell)
  interp LIB --corner K --cells C... [--spec-dir cells] [--out DIR] [--sims FILE]
                                               (b) one arc per cell re-simulated at a (slew, load) point
                                               between grid points (values kept in OUT/CELL.sims.json);
                                               its delays, transitions and internal power against the
                                               table's bilinear interpolation, within the tolerance of
                                               each kind (TOLERANCE).  --sims: compare with the values
                                               of that file ({cell}: each cell), simulate nothing
  damage LIB --out DAMAGED --kind delay|timing [--cells C...]
                                               write a damaged copy: `delay` halves, for every cell, the
                                               first cell_rise table of the arc `interp` checks;
                                               `timing` deletes every timing group of every cell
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


def pick_arc(cellg):
    """the arc the interpolation check uses: the first output pin (by name) and its first timing group
    with a cell_rise table; returns (output pin group, timing group)."""
    for pin in sorted(cellg.find("pin"), key=lambda p: p.args[0]):
        if pin.attrs.get("direction") != "output":
            continue
        for t in pin.find("timing"):
            if t.find("cell_rise"):
                return pin, t
    return None, None


# ---- (b) interpolation --------------------------------------------------------------------------
# The Liberty entries check (b) compares, by kind, and each kind's tolerance: |lib - sim| may be at most
# REL x |sim| or FLOOR, whichever is larger (flow/README-char.md says why these).  A Liberty table that a
# convention fills rather than a simulation (a pulse generator's fall_power and its complement's power,
# zero by the kit's convention) is not an entry of the check.
ENTRY_KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
              "fall_transition": "transition", "rise_power": "power", "fall_power": "power"}
TOLERANCE = {"delay": (0.10, 0.0), "transition": (0.10, 0.0), "power": (0.10, 1e-15)}   # (REL, FLOOR in s / J)
UNIT = {"delay": (1e-9, 1e12, "ps"), "transition": (1e-9, 1e12, "ps"), "power": (1e-12, 1e15, "fJ")}


def interp_point(tg):
    """the off-grid point of a timing group: the geometric middle of slew points 4-5 and load points 4-5 (1-based)
    of its cell_rise table, in s and F"""
    i1, i2, _ = table(tg.find("cell_rise")[0])
    return (i1[3] * i1[4]) ** 0.5 * 1e-9, (i2[3] * i2[4]) ** 0.5 * 1e-12


def simulate_entries(cellg, spec_path, netlists, corner, workdir):
    """re-simulate the checked arc at its off-grid point; returns the sims record: the point and the value of
    every entry (SI units) as the Liberty writer (flow/liberty.py) derives it from the arcs"""
    import measure
    pin, tg = pick_arc(cellg)
    rel = tg.attrs["related_pin"].strip('"')
    ttype = tg.attrs.get("timing_type", "combinational")
    slew, load = interp_point(tg)
    cell = measure.Cell(cellg.args[0], spec_path, netlists)
    arcs = measure.arc_point(cell, corner, rel, pin.args[0], slew, load, workdir=workdir)
    pulse_high = cell.cls == "pulsegen" and pin.args[0] == cell.pulse
    return {"cell": cellg.args[0], "corner": corner, "related_pin": rel, "pin": pin.args[0], "timing_type": ttype,
            "slew": slew, "load": load, "values": entry_values(arcs, ttype, pulse_high)}


def entry_values(arcs, ttype, pulse_high):
    """the value of every entry of the checked timing group (timing_type ttype) as the Liberty writer derives it
    from arc_point's arcs at one point; pulse_high: the output is a pulse generator's pulse, not its complement"""
    vals = {}
    if any(a["kind"] == "pulse" for a in arcs):
        start, end = ("first", "second") if pulse_high else ("second", "first")     # P: rises first; PB: falls first
        vals["cell_rise"] = max(a[start] for a in arcs)
        vals["cell_fall"] = max(a[end] for a in arcs)
        vals["rise_transition"] = max(a[start + "_tr"] for a in arcs)
        vals["fall_transition"] = max(a[end + "_tr"] for a in arcs)
        if pulse_high:                            # the clock event's energy sits on the pulse's rise_power
            vals["rise_power"] = sum(a["energy"] for a in arcs) / len(arcs)
    else:
        kind = "edge" if ttype in ("rising_edge", "falling_edge") else "combinational"
        ks = [a for a in arcs if a["kind"] == kind]
        sel = [a for a in ks if kind != "edge" or a["from_dir"] == ("rise" if ttype == "rising_edge" else "fall")]
        for d in ("rise", "fall"):
            ds = [a for a in sel if a["to_dir"] == d]
            if ds:                                # a table keeps the worst of the arcs that share it
                vals["cell_" + d] = max(a["delay"] for a in ds)
                vals[d + "_transition"] = max(a["transition"] for a in ds)
            es = [a["energy"] for a in ks if a["to_dir"] == d]
            if es:                                # power: the mean over the related pin's arcs of that output edge
                vals[d + "_power"] = sum(es) / len(es)
    return vals


def compare_entries(cellg, sims):
    """check (b) itself: each simulated entry against the Liberty's bilinear interpolation at the sims' point,
    which must lie strictly between index points.  Returns (ok, detail)."""
    pin = [p for p in cellg.find("pin") if p.args[0] == sims["pin"]]
    if not pin:
        return False, "no pin %s" % sims["pin"]
    pin = pin[0]
    tgs = [t for t in pin.find("timing") if t.attrs.get("related_pin", "").strip('"') == sims["related_pin"]
           and t.attrs.get("timing_type", "combinational") == sims["timing_type"]]
    pgs = [g for g in pin.find("internal_power") if g.attrs.get("related_pin", "").strip('"') == sims["related_pin"]]
    if not sims["values"]:
        return False, "nothing to compare"
    x, y = sims["slew"] * 1e9, sims["load"] * 1e12
    out, ok = [], True
    for entry, sim_v in sorted(sims["values"].items(), key=lambda kv: list(ENTRY_KIND).index(kv[0])):
        kind = ENTRY_KIND[entry]
        groups = tgs if kind != "power" else pgs
        tb = [t for g in groups for t in g.find(entry)]
        if not tb:
            out.append("%s: no table" % entry); ok = False; continue
        i1, i2, rows = table(tb[0])
        if not (any(i1[k] < x < i1[k + 1] for k in range(len(i1) - 1)) and
                any(i2[k] < y < i2[k + 1] for k in range(len(i2) - 1))):
            out.append("%s: point (%g ns, %g pF) is not strictly between index points" % (entry, x, y)); ok = False
            continue
        scale, show, unit = UNIT[kind]
        lib_v = bilinear(i1, i2, rows, x, y) * scale
        rel, floor = TOLERANCE[kind]
        err = (lib_v - sim_v) / abs(sim_v) if sim_v else float("inf")
        bad = abs(lib_v - sim_v) > max(rel * abs(sim_v), floor)
        ok &= not bad
        out.append("%s=%.2f/%.2f%s(%+.1f%%)%s" % (entry, sim_v * show, lib_v * show, unit, err * 100, "!" if bad else ""))
    return ok, " ".join(out)


def check_interp(lib_path, corner, cells, spec_dir, out, netlists=None, sims=None):
    """(b) for each cell: simulate (the values written to OUT/CELL.sims.json), or with `sims` read them from
    that file (`{cell}` in it stands for the cell's name): what an earlier run simulated, for a damaged copy of
    the Liberty, or a fixture of the gate (tests/cases/gates/interp)"""
    lib = parse(open(lib_path).read())
    cg = cells_of(lib)
    ok = True
    for c in cells:
        name = "LIBCHECK interp %s" % c
        if c not in cg:
            print("%s FAIL not in %s" % (name, lib_path)); ok = False; continue
        pin, tg = pick_arc(cg[c])
        if tg is None:
            print("%s FAIL no timing arc with a cell_rise table" % name); ok = False; continue
        if sims:
            try:
                rec = json.load(open(sims.format(cell=c)))
            except (OSError, ValueError) as e:
                print("%s FAIL no simulated values in %s: %s" % (name, sims.format(cell=c), e)); ok = False; continue
            if rec.get("cell") != c:
                print("%s FAIL %s holds the values of %s" % (name, sims.format(cell=c), rec.get("cell"))); ok = False; continue
        else:
            spec = os.path.join(spec_dir, c, c + ".spec") if os.path.isdir(os.path.join(spec_dir, c)) else \
                os.path.join(spec_dir, c + ".spec")
            try:
                rec = simulate_entries(cg[c], spec, (netlists or {}).get(c) or ["build/ext/%s/%s.pex.spice" % (c, c)],
                                       corner, os.path.join(out, c))
            except Exception as e:
                print("%s FAIL simulation: %s" % (name, e)); ok = False; continue
            os.makedirs(out, exist_ok=True)
            with open(os.path.join(out, c + ".sims.json.tmp"), "w") as f:
                json.dump(rec, f, indent=1, sort_keys=True)
            os.replace(os.path.join(out, c + ".sims.json.tmp"), os.path.join(out, c + ".sims.json"))
        good, detail = compare_entries(cg[c], rec)
        ok &= good
        print("%s %s %s->%s %s at slew=%.4gns load=%.4gfF sim/lib %s" % (name, "PASS" if good else "FAIL",
              rec["related_pin"], rec["pin"], rec["timing_type"], rec["slew"] * 1e9, rec["load"] * 1e15, detail))
    return ok


# ---- damaged copies -----------------------------------------------------------------------------
def damage(lib_path, out, kind, cells=None):
    text = open(lib_path).read()
    lib = parse(text)
    cg = cells_of(lib)
    lines = text.split("\n")
    done = []
    # locate by text: walk the lines, track cell / pin / timing nesting
    cur_cell = cur_pin = None
    depth = 0
    stack = []
    out_lines = []
    skip_until = None
    halved = set()
    targets = {}
    for c, g in cg.items():
        if cells and c not in cells:
            continue
        pin, tg = pick_arc(g)
        if tg is not None:
            targets[c] = (pin.args[0], tg.attrs["related_pin"].strip('"'), tg.attrs.get("timing_type"))
    i = 0
    timing_idx = {}
    while i < len(lines):
        ln = lines[i]
        s = ln.strip()
        m = re.match(r'cell \("([^"]+)"\) \{', s)
        if m:
            cur_cell = m.group(1)
        m = re.match(r'pin \("([^"]+)"\) \{', s)
        if m:
            cur_pin = m.group(1)
        if kind == "timing" and s == "timing () {" and (not cells or cur_cell in cells):
            d = 0
            while True:                       # drop the whole group
                d += lines[i].count("{") - lines[i].count("}")
                i += 1
                if d == 0:
                    break
            done.append(cur_cell)
            continue
        if kind == "delay" and s == "timing () {" and cur_cell in targets and cur_cell not in halved \
                and cur_pin == targets[cur_cell][0]:
            # is this the target group? read ahead its related_pin / timing_type
            j, d, head = i, 0, []
            while True:
                d += lines[j].count("{") - lines[j].count("}")
                head.append(lines[j])
                j += 1
                if d == 0:
                    break
            blk = "\n".join(head)
            rp = re.search(r'related_pin : "([^"]+)"', blk)
            tt = re.search(r"timing_type : (\w+)", blk)
            if rp and rp.group(1) == targets[cur_cell][1] and (tt.group(1) if tt else None) == targets[cur_cell][2] \
                    and "cell_rise" in blk:
                new, in_cr = [], False
                for h in head:
                    if h.strip().startswith("cell_rise ("):
                        in_cr = True
                    if in_cr and ("values(" in h or h.strip().startswith('"')):
                        h = re.sub(r"(-?\d+\.\d+(?:e-?\d+)?)", lambda m: "%.6g" % (float(m.group(1)) / 2), h)
                    if in_cr and h.strip() == "}":
                        in_cr = False
                    new.append(h)
                out_lines += new
                halved.add(cur_cell)
                done.append(cur_cell)
                i = j
                continue
        out_lines.append(ln)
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
    s = sub.add_parser("interp"); s.add_argument("lib"); s.add_argument("--corner", required=True)
    s.add_argument("--cells", nargs="+", required=True); s.add_argument("--spec-dir", default="cells")
    s.add_argument("--out", default="build/libcheck/interp")
    s.add_argument("--netlist", action="append", default=[], help="CELL=file1:file2 (default build/ext/CELL/CELL.pex.spice)")
    s.add_argument("--sims", help="compare with the values of this file ({cell}: the cell's name) instead of simulating")
    s = sub.add_parser("damage"); s.add_argument("lib"); s.add_argument("--out", required=True)
    s.add_argument("--kind", choices=("delay", "timing"), required=True); s.add_argument("--cells", nargs="*")
    s = sub.add_parser("equal"); s.add_argument("committed"); s.add_argument("generated")
    s = sub.add_parser("parse"); s.add_argument("lib")
    a = ap.parse_args()
    if a.cmd == "sta":
        return 0 if check_sta(a.lib, a.cells, a.spec_dir, a.out) else 1
    if a.cmd == "interp":
        nets = {}
        for x in a.netlist:
            c, fs = x.split("=", 1)
            nets[c] = fs.split(":")
        return 0 if check_interp(a.lib, a.corner, a.cells, a.spec_dir, a.out, nets, a.sims) else 1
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
    sys.exit(main())
