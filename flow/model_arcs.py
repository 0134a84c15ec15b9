"""flow/model_arcs.py -- Verilog specify paths against Liberty timing arcs (called by flow/model_check.py).

  python3 flow/model_check.py CELL --lib LIB [--lib LIB ...] [--model cells/CELL/CELL.v]

See flow/model_check.py for the matching rules.  Prints `MODEL_ARCS CELL PASS|FAIL ...`.
"""
import os, re, subprocess, tempfile

import lib_check

EDGE = {"rising": "posedge", "falling": "negedge"}


def liberty_groups(lib, path, cell):
    """{arc: [timing groups]} of CELL in the parsed Liberty LIB (read from PATH): each timing group under the
    specify entry it matches (a min_pulse_width group under each edge it has a table for)."""
    cg = lib_check.cells_of(lib).get(cell)
    if cg is None:
        raise ValueError("no cell %s in %s" % (cell, path))
    arcs = {}
    for pin in cg.find("pin"):
        p = pin.args[0]
        for t in pin.find("timing"):
            typ = t.attrs.get("timing_type", "combinational").strip('"')
            rels = t.attrs.get("related_pin", "").strip('"').split()
            if not rels:
                raise ValueError("%s: pin %s has a timing group without related_pin" % (path, p))
            for r in rels:
                if typ.startswith("combinational") or typ.startswith("three_state") or typ in ("preset", "clear"):
                    keys = [("path", r, p, "")]
                elif typ in ("rising_edge", "falling_edge"):
                    keys = [("path", r, p, EDGE[typ.split("_")[0]])]
                elif re.match(r"(setup|hold|recovery|removal)_(rising|falling)$", typ):
                    kind, e = typ.split("_")
                    keys = [(kind, p, r, EDGE[e])]
                elif typ == "min_pulse_width":
                    keys = [("width", r, e) for tb, e in (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
                            if t.find(tb)]
                else:
                    raise ValueError("%s: pin %s: timing_type %s has no specify counterpart here" % (path, p, typ))
                for k in keys:
                    arcs.setdefault(k, []).append(t)
    return arcs


def liberty_arcs(path, cell):
    return set(liberty_groups(lib_check.parse(open(path).read()), path, cell))


def event(s):
    """'posedge CLK &&& c' -> ('posedge', 'CLK')"""
    s = s.split("&&&")[0].strip()
    m = re.match(r"(posedge|negedge)?\s*([A-Za-z_]\w*)\s*$", s)
    if not m:
        raise ValueError("cannot read the event %r" % s)
    return m.group(1) or "", m.group(2)


def module_body(text, cell, path):
    """(TEXT with every comment blanked out, offsets kept, and the start and end of CELL's module body in it)"""
    blank = re.sub(r"/\*.*?\*/|//[^\n]*", lambda c: " " * len(c.group(0)), text, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(cell), blank, re.S)
    if not m:
        raise ValueError("no module %s in %s" % (cell, path))
    return blank, m.start(1), m.end(1)


SPECIFY = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)


def model_arcs(path, cell):
    text, start, end = module_body(open(path).read(), cell, path)
    blocks = SPECIFY.findall(text, start, end)
    arcs, n = set(), 0
    for b in blocks:
        for st in b.split(";"):
            st = " ".join(st.split())
            if not st or st.startswith("specparam"):
                continue
            n += 1
            sm = re.match(r"\$(\w+)\s*\((.*)\)$", st)
            if sm:
                kind, args = sm.group(1), [x.strip() for x in sm.group(2).split(",")]
                if kind == "setup":
                    (_, d), (e, r) = event(args[0]), event(args[1])
                    arcs.add(("setup", d, r, e))
                elif kind in ("hold", "recovery", "removal"):
                    (e, r), (_, d) = event(args[0]), event(args[1])
                    arcs.add((kind, d, r, e))
                elif kind in ("setuphold", "recrem"):
                    (e, r), (_, d) = event(args[0]), event(args[1])
                    for k in (("setup", "hold") if kind == "setuphold" else ("recovery", "removal")):
                        arcs.add((k, d, r, e))
                elif kind == "width":
                    e, r = event(args[0])
                    arcs.add(("width", r, e))
                else:
                    raise ValueError("%s: $%s has no Liberty counterpart here" % (path, kind))
                continue
            pm = re.match(r"(?:if\s*\(.*?\)\s*|ifnone\s*)?\((.*?)\s*([*=])>\s*(.*)\)\s*=.*$", st)
            if not pm:
                raise ValueError("%s: cannot read the specify entry %r" % (path, st))
            src, dst = pm.group(1), pm.group(3).strip()
            dm = re.match(r"\(\s*(.*?)\s*[+-]?:\s*.*\)$", dst)
            if dm:
                dst = dm.group(1)
            srcs = [event(s) for s in src.split(",")]
            dsts = [d.strip() for d in dst.split(",")]
            for e, s in srcs:
                for d in dsts:
                    if not re.match(r"[A-Za-z_]\w*$", d):
                        raise ValueError("%s: cannot read the path destination %r" % (path, d))
                    arcs.add(("path", s, d, e))
    return arcs, n


def show(a):
    if a[0] == "path":
        return "(%s%s => %s)" % (a[3] + " " if a[3] else "", a[1], a[2])
    if a[0] == "width":
        return "$width(%s %s)" % (a[2], a[1])
    return "$%s(%s, %s %s)" % (a[0], a[1], a[3], a[2])


def damage(cell, model, libs, kind, out):
    """damaged copy of the model: noarc = its first specify path deleted; extraarc = a path added that
    the Liberty does not have (the first Liberty path with an edge it lacks)."""
    text = open(model).read()
    if kind == "noarc":
        m = re.search(r"\n[ \t]*(?:if\s*\(.*?\)\s*)?\([^;]*?[*=]>[^;]*;[^\n]*", text)
        if not m:
            raise ValueError("no specify path in %s" % model)
        new, what = text[:m.start()] + text[m.end():], "deleted: " + " ".join(m.group(0).split())
    elif kind == "extraarc":
        ref = liberty_arcs(libs[0], cell)
        paths = sorted(a for a in ref if a[0] == "path")
        if not paths:
            raise ValueError("no path arc in %s" % libs[0])
        _, s, d, _ = paths[0]
        e = next(x for x in ("posedge", "negedge", "") if ("path", s, d, x) not in ref)
        line = "        (%s%s => (%s +: %s)) = (0, 0);\n" % (e + " " if e else "", s, d, s)
        i = text.find("endspecify")
        if i < 0:
            raise ValueError("no specify block in %s" % model)
        i = text.rfind("\n", 0, i) + 1
        new, what = text[:i] + line + text[i:], "added: " + line.strip()
    else:
        raise ValueError("unknown damage %s" % kind)
    open(out, "w").write(new)
    print("MODEL_DAMAGE %s %s %s" % (cell, kind, what))


def main(cell, argv):
    libs, model, dmg, out = [], "cells/%s/%s.v" % (cell, cell), None, None
    i = 0
    while i < len(argv):
        if argv[i] == "--lib":
            libs.append(argv[i + 1]); i += 2
        elif argv[i] == "--model":
            model = argv[i + 1]; i += 2
        elif argv[i] == "--damage":
            dmg = argv[i + 1]; i += 2
        elif argv[i] == "--out":
            out = argv[i + 1]; i += 2
        else:
            print("MODEL_ARCS %s FAIL unknown argument %s" % (cell, argv[i])); return 2
    if dmg:
        try:
            damage(cell, model, libs, dmg, out)
        except (ValueError, OSError) as e:
            print("MODEL_DAMAGE %s FAIL %s" % (cell, e)); return 2
        return 0
    try:
        sets = [(l, liberty_arcs(l, cell)) for l in libs]
        if not os.path.isfile(model):
            raise ValueError("%s is missing" % model)
        mine, n = model_arcs(model, cell)
    except (ValueError, OSError) as e:
        print("MODEL_ARCS %s FAIL %s" % (cell, e)); return 2
    ref = sets[0][1]
    for l, s in sets[1:]:
        if s != ref:
            print("MODEL_ARCS %s FAIL %s and %s have different arcs: %s" % (cell, sets[0][0], l,
                  " ".join(show(a) for a in sorted(s ^ ref))))
            return 1
    if not ref:
        print("MODEL_ARCS %s FAIL no timing arc in %s" % (cell, sets[0][0])); return 1
    missing, extra = sorted(ref - mine), sorted(mine - ref)
    if missing or extra:
        print("MODEL_ARCS %s FAIL%s%s" % (cell,
              " missing in %s: %s;" % (model, " ".join(show(a) for a in missing)) if missing else "",
              " not in the Liberty: %s" % " ".join(show(a) for a in extra) if extra else ""))
        return 1
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR", "/tmp")) as tmp:
        exe = os.path.join(tmp, "m.vvp")
        r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", exe, model], capture_output=True, text=True)
        if r.returncode != 0:
            print("MODEL_ARCS %s FAIL iverilog -gspecify: %s" % (cell, (r.stderr.strip().splitlines() or ["failed"])[0]))
            return 1
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True)
        if r.returncode != 0:
            print("MODEL_ARCS %s FAIL vvp: %s" % (cell, r.stderr.strip()[:200])); return 1
    print("MODEL_ARCS %s PASS arcs=%d (%s) specify_entries=%d libs=%d" % (
        cell, len(ref), " ".join(show(a) for a in sorted(ref)), n, len(libs)))
    return 0
