#!/usr/bin/env python3
"""flow/model_delays.py -- the numbers of a cell model's specify block, written from a Liberty file.

  python3 flow/model_delays.py CELL --lib LIB [--model cells/CELL/CELL.v] --out FILE

FILE is the model with every number of its specify block taken from LIB at the reference point of the datasheets
(lib_check.REF_SLEW input slew on every pin, lib_check.REF_LOAD on the output), written to the model's time
precision (`timescale 1ns / 1ps: 1 ps), and a first line in the block naming the library and the point.  Nothing
else of the model changes; the entries themselves are written by hand (flow/model_check.py --lib holds them to the
Liberty's arcs).  What each number is:
  (R => P) = (rise, fall), (R *> P)         cell_rise, cell_fall of P's combinational timing group related to R
  (posedge R => (P +: D)) = (rise, fall)    the same of its rising_edge group (negedge: falling_edge)
  $setuphold(E R, F D, setup, hold)         rise_constraint (F = posedge) or fall_constraint (F = negedge) of D's
                                            setup_/hold_rising (E = posedge) or _falling group related to R, at
                                            REF_SLEW on R and on D; $setup(F D, E R, s) and $hold(E R, F D, h)
                                            likewise ($recovery, $removal, $recrem: no cell has one, refused)
  $width(E R, w)                            R's min_pulse_width: rise_constraint for posedge (a high pulse), fall
                                            for negedge
Refused with one line naming the file and line (exit 2, nothing written): an entry with no Liberty table, two
timing groups for one entry, a timing check whose data event has no edge (the Liberty has a number for each),
a path with more than one source or destination (one pair of numbers cannot hold two arcs), a specparam, a
`timescale whose unit is not the Liberty's time_unit.
`make models` writes every cell's model from the tt Liberty of the run and copies it over cells/C/C.v when it
changed (flow/views.mk); flow/model_check.py --timing holds the numbers to the Liberty in Icarus and OpenSTA.
"""
import os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_check, model_arcs

STATED = "// numbers from the Liberty "          # the block's first line starts so; rewritten every time
CHECKS = {"setup": ("setup",), "hold": ("hold",), "setuphold": ("setup", "hold")}   # the limits each one has


class Refused(Exception):
    pass


def timescale(text, path, lib):
    """decimals of the model's numbers: `timescale 1<unit> / 1<precision>, the unit the Liberty's time_unit"""
    m = re.search(r"`timescale\s+1\s*(s|ms|us|ns|ps|fs)\s*/\s*1\s*(s|ms|us|ns|ps|fs)\b", text)
    if not m:
        raise Refused("%s: no `timescale 1<unit> / 1<precision> (the numbers' unit)" % path)
    exp = {"s": 0, "ms": 3, "us": 6, "ns": 9, "ps": 12, "fs": 15}
    unit, lib_unit = "1" + m.group(1), lib.attrs.get("time_unit", "").strip('"')
    if unit != lib_unit or exp[m.group(2)] < exp[m.group(1)]:
        raise Refused("%s:%d: `timescale %s / 1%s: the unit must be the Liberty's time_unit %s" % (
            path, text.count("\n", 0, m.start()) + 1, unit, m.group(2), lib_unit or "(none)"))
    return exp[m.group(2)] - exp[m.group(1)]


def statements(text, cell, path):
    """[(start, end, statement)] of the specify block(s) of CELL's module: offsets into TEXT, comments kept out"""
    blank, start, end = model_arcs.module_body(text, cell, path)
    out = []
    for b in model_arcs.SPECIFY.finditer(blank, start, end):
        pos = b.start(1)
        for part in b.group(1).split(";"):
            if part.strip():
                s = pos + len(part) - len(part.lstrip())
                out.append((s, pos + len(part.rstrip()), blank[s:pos + len(part.rstrip())]))
            pos += len(part) + 1
    return out


def one_table(groups, what, name, where):
    """the table NAME of the one timing group GROUPS holds for a specify entry"""
    if len(groups) != 1:
        raise Refused("%s: %s: %d timing groups in the Liberty for one entry" % (where, what, len(groups)))
    t = groups[0].find(name)
    if not t:
        raise Refused("%s: %s: its timing group has no %s" % (where, what, name))
    return t[0]


def numbers(st, groups, where, fmt):
    """(offset of the part to replace within st, its end, new text) for one specify statement"""
    sm = re.match(r"\$(\w+)\s*\((.*)\)\s*$", st, re.S)
    if st.startswith("specparam"):
        raise Refused("%s: a specparam: write each number in its entry" % where)
    if sm:
        kind = sm.group(1)
        spans, pos = [], sm.start(2)                    # each argument's start and end within st
        for a in sm.group(2).split(","):
            spans.append((pos + len(a) - len(a.lstrip()), pos + len(a.rstrip())))
            pos += len(a) + 1
        args = [st[a:b] for a, b in spans]
        if kind == "width":
            e, r = model_arcs.event(args[0])
            if not e or len(args) < 2:
                raise Refused("%s: $width needs an edge and a limit" % where)
            tab = one_table(groups.get(("width", r, e), []), "$width(%s %s)" % (e, r),
                        "rise_constraint" if e == "posedge" else "fall_constraint", where)
            vals, first = [lib_check.at(tab, lib_check.REF_SLEW)], 1
        elif kind in CHECKS:
            ref, dat = (1, 0) if kind == "setup" else (0, 1)       # $setup(data, ref, s); the others (ref, data, ...)
            (e, r), (f, d) = model_arcs.event(args[ref]), model_arcs.event(args[dat])
            if not e or not f:
                raise Refused("%s: $%s(%s, %s): give both events an edge (the Liberty has a number for each "
                              "edge of %s)" % (where, kind, args[0], args[1], d))
            vals = []
            for k in CHECKS[kind]:
                tab = one_table(groups.get((k, d, r, e), []), "$%s(%s %s, %s %s)" % (k, f, d, e, r),
                            "rise_constraint" if f == "posedge" else "fall_constraint", where)
                vals.append(lib_check.at(tab, lib_check.REF_SLEW, lib_check.REF_SLEW))
            first = 2
        else:
            raise Refused("%s: $%s has no Liberty number" % (where, kind))
        if len(args) < first + len(vals):
            raise Refused("%s: $%s has %d arguments, %d needed" % (where, kind, len(args), first + len(vals)))
        # exactly the limits are replaced: a notifier and what follows stay
        return spans[first][0], spans[first + len(vals) - 1][1], ", ".join(fmt % v for v in vals)
    pm = re.match(r"((?:if\s*\(.*?\)\s*|ifnone\s*)?\((.*?)\s*([*=])>\s*(.*)\)\s*=\s*)(.*)$", st, re.S)
    if not pm:
        raise Refused("%s: cannot read the specify entry %r" % (where, " ".join(st.split())))
    src, dst = pm.group(2), pm.group(4).strip()
    dm = re.match(r"\(\s*(.*?)\s*[+-]?:\s*.*\)$", dst, re.S)
    if dm:
        dst = dm.group(1)
    if "," in src or "," in dst:
        raise Refused("%s: one source and one destination per path: each arc has its own numbers" % where)
    e, s = model_arcs.event(src)
    tg = groups.get(("path", s, dst, e), [])
    what = "(%s%s => %s)" % (e + " " if e else "", s, dst)
    vals = [lib_check.at(one_table(tg, what, n, where)) for n in ("cell_rise", "cell_fall")]
    return pm.start(5), len(st), "(%s)" % ", ".join(fmt % v for v in vals)


def write(cell, lib_path, model, out):
    text = open(model).read()
    lib = lib_check.parse(open(lib_path).read())
    groups = model_arcs.liberty_groups(lib, lib_path, cell)
    fmt = "%%.%df" % timescale(text, model, lib)
    edits = []
    for s, e, st in statements(text, cell, model):
        where = "%s:%d" % (model, text.count("\n", 0, s) + 1)
        a, b, new = numbers(st, groups, where, fmt)
        edits.append((s + a, s + b, new))
    if not edits:
        raise Refused("%s: no specify entry in %s" % (model, cell))
    for a, b, new in sorted(edits, reverse=True):
        text = text[:a] + new + text[b:]
    # the block's first line names the library and the point
    stated = "%s%s at input slew %.1f ps, load %g fF (flow/model_delays.py: make models)" % (
        STATED, lib.args[0] if lib.args else lib_path, lib_check.REF_SLEW * 1e3, lib_check.REF_LOAD * 1e3)
    blank, start, end = model_arcs.module_body(text, cell, model)
    m = re.compile(r"\bspecify[ \t]*\n").search(blank, start, end)
    old = re.compile(r"[ \t]*" + re.escape(STATED) + r"[^\n]*\n")
    nxt = old.match(text, m.end())
    indent = re.match(r"[ \t]*", text[m.end():]).group(0)
    text = text[:m.end()] + indent + stated + "\n" + text[nxt.end() if nxt else m.end():]
    tmp = out + ".tmp"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    open(tmp, "w").write(text)
    os.replace(tmp, out)
    return len(edits)


def main(argv):
    if not argv or argv[0].startswith("-"):
        print("usage: flow/model_delays.py CELL --lib LIB [--model FILE] --out FILE", file=sys.stderr)
        return 2
    cell, opts = argv[0], {"--model": None, "--lib": None, "--out": None}
    rest = argv[1:]
    while rest:
        if rest[0] not in opts or len(rest) < 2:
            print("MODEL_DELAYS %s FAIL bad argument %s" % (cell, rest[0]))
            return 2
        opts[rest[0]] = rest[1]
        rest = rest[2:]
    model = opts["--model"] or "cells/%s/%s.v" % (cell, cell)
    if not opts["--lib"] or not opts["--out"]:
        print("MODEL_DELAYS %s FAIL --lib and --out are needed" % cell)
        return 2
    try:
        n = write(cell, opts["--lib"], model, opts["--out"])
    except (Refused, ValueError, OSError) as e:
        print("MODEL_DELAYS %s FAIL %s" % (cell, e))
        return 2
    print("MODEL_DELAYS %s OK %d entries from %s -> %s" % (cell, n, opts["--lib"], opts["--out"]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
