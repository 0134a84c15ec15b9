#!/usr/bin/env python3
"""flow/port_order.py -- every view of a cell lists its ports in the one order its spec declares.

  python3 flow/port_order.py CELL [--spec cells/CELL/CELL.spec] [--verilog cells/CELL/CELL.v]
                                  [--lef lef/CELL.lef] [--libs LIB ...] [--bench tests/cases/CELL.sp]
  (--libs defaults to every lib/rebank__*.lib)

The declared order is measure.declared_ports(spec): the spec's inputs, VGND VNB VPB VPWR, its outputs.
Views and what each must list:
  verilog      the model's module ports as Icarus compiles them without USE_POWER_PINS (the `.port_info`
               entries of `iverilog -s CELL`): the declared order without the supplies.  Icarus is the reader
               because it is the simulator the models are written for: Yosys 0.69 refuses their behavioural
               `forever @(...)` loops (detff, dpgen), so it cannot read every model.
  verilog_pg   the same with -DUSE_POWER_PINS: the declared order.
  lef          the PIN names of MACRO CELL in file order: the declared order.
  liberty      in every given file, the pg_pin groups of cell CELL in file order: the supplies in declared order,
               and its pin groups in file order: the declared signal pins (flow/lib_check.py's parser).
  bench        every instance of CELL (an X line whose last node is CELL): one node per declared port, node i
               the declared port i; VNB may be tied to VGND and VPB to VPWR (the benches' convention).
A view that cannot be read (a missing file, no module / MACRO / cell group / instance, a parse or tool error)
fails, and so does a cell with no bench or no Liberty entry yet.
Prints `PORTS CELL <view> PASS|FAIL <why>` per view, then `PORTS CELL PASS|FAIL ...`; exit 0 if every view
passes, 1 if one failed, 2 on bad arguments or a spec that cannot be read.
"""
import argparse, glob, os, re, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_check, measure
from measure import SUPPLIES

VIEWS = ("verilog", "verilog_pg", "lef", "liberty", "bench")
# the bench may tie a body to its rail, as the kit's cells are used in rows
TIES = {"VNB": "VGND", "VPB": "VPWR"}


class Unreadable(Exception):
    """the view cannot be read: the check fails with this text"""


def differ(got, want):
    return "%s, declared %s" % (" ".join(got) or "(none)", " ".join(want))


def verilog_ports(cell, path, power):
    """(module line, ports in Icarus' port index order) of module `cell` in `path`"""
    if not os.path.isfile(path):
        raise Unreadable("%s is missing" % path)
    cmd = ["iverilog", "-g2012", "-s", cell, "-o", "/dev/stdout", path]
    if power:
        cmd.insert(1, "-DUSE_POWER_PINS")
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise Unreadable("iverilog: %s" % e)
    if r.returncode:
        first = (r.stderr.strip().splitlines() or ["exit %d" % r.returncode])[0]
        raise Unreadable("iverilog %s: %s" % (path, first))
    # the root scope of the cell (a scope with a parent names it after the line's two strings)
    scope = re.search(r'^\S+ \.scope module, "%s" "%s" \d+ (\d+);\n((?:\s+\..*\n)*)' % (re.escape(cell), re.escape(cell)),
                      r.stdout, re.M)
    if not scope:
        raise Unreadable("%s: iverilog compiled no module %s" % (path, cell))
    info = re.findall(r'^\s+\.port_info (\d+) /\w+ \d+ "([^"]*)";', scope.group(2), re.M)
    if not info:
        raise Unreadable("%s:%s: module %s has no ports" % (path, scope.group(1), cell))
    return int(scope.group(1)), [name for _, name in sorted(info, key=lambda x: int(x[0]))]


def check_verilog(cell, path, declared, power):
    line, got = verilog_ports(cell, path, power)
    want = declared if power else [p for p in declared if p not in SUPPLIES]
    if got != want:
        return "%s:%d: module %s ports%s %s" % (path, line, cell, " with USE_POWER_PINS" if power else "",
                                               differ(got, want))
    return None


def check_lef(cell, path, declared):
    if not os.path.isfile(path):
        raise Unreadable("%s is missing" % path)
    toks = []                                    # (token, line)
    for n, raw in enumerate(open(path), 1):
        toks += [(t, n) for t in raw.split("#", 1)[0].split()]
    starts = [i for i in range(len(toks) - 1) if toks[i][0] == "MACRO" and toks[i + 1][0] == cell]
    if len(starts) != 1:
        raise Unreadable("%s: %s MACRO %s" % (path, "no" if not starts else "%d times" % len(starts), cell))
    i, pins, first = starts[0] + 2, [], None
    while True:
        if i + 1 >= len(toks):
            raise Unreadable("%s:%d: MACRO %s has no END %s" % (path, toks[starts[0]][1], cell, cell))
        t = toks[i][0]
        if t == "END" and toks[i + 1][0] == cell:
            break
        if t == "PIN":
            name, at = toks[i + 1]
            pins.append(name)
            while not (toks[i][0] == "END" and toks[i + 1][0] == name):
                i += 1
                if i + 1 >= len(toks):
                    raise Unreadable("%s:%d: PIN %s has no END %s" % (path, at, name, name))
            if first is None and len(pins) <= len(declared) and name != declared[len(pins) - 1]:
                first = at
        i += 1
    if pins != declared:
        return "%s:%d: MACRO %s PIN order %s" % (path, first or toks[starts[0]][1], cell, differ(pins, declared))
    return None


def check_liberty(cell, paths, declared):
    if not paths:
        raise Unreadable("no Liberty file (lib/rebank__*.lib)")
    supplies = [p for p in declared if p in SUPPLIES]
    signals = [p for p in declared if p not in SUPPLIES]
    why = []
    for path in paths:
        try:
            text = open(path).read()
            lib = lib_check.parse(text)
        except (OSError, ValueError) as e:
            raise Unreadable("%s: %s" % (path, e))
        groups = lib.find("cell", cell)
        if len(groups) != 1:
            raise Unreadable("%s: %s cell group %s" % (path, "no" if not groups else "%d times a" % len(groups), cell))
        # the parser keeps no line numbers: the message names the line of the cell group's head
        m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text, re.M)
        where = "%s:%d" % (path, text.count("\n", 0, m.start()) + 1) if m else path
        pg = [a for g in groups[0].groups if g.kind == "pg_pin" for a in g.args]
        pins = [a for g in groups[0].groups if g.kind == "pin" for a in g.args]
        if pg != supplies:
            why.append("%s: cell %s pg_pin order %s" % (where, cell, differ(pg, supplies)))
        if pins != signals:
            why.append("%s: cell %s pin order %s" % (where, cell, differ(pins, signals)))
    return "; ".join(why) or None


def check_bench(cell, path, declared):
    if not os.path.isfile(path):
        raise Unreadable("no bench %s" % path)
    lines = []                                   # (first line number, joined text)
    for n, raw in enumerate(open(path), 1):
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
        elif s and not s.startswith("*"):
            lines.append((n, s))
    duts = [(n, s.split()) for n, s in lines if s[0] in "xX" and s.split()[-1].lower() == cell.lower()]
    if not duts:
        raise Unreadable("%s: no instance line of %s (X... %s)" % (path, cell, cell))
    why = []
    for n, toks in duts:
        nodes = toks[1:-1]
        if len(nodes) != len(declared):
            why.append("%s:%d: %s has %d nodes, %d declared ports %s" % (path, n, toks[0], len(nodes), len(declared),
                                                                         " ".join(declared)))
            continue
        bad = ["%d:%s" % (i + 1, got) for i, (got, want) in enumerate(zip(nodes, declared))
               if got.lower() not in (want.lower(), TIES.get(want, want).lower())]
        if bad:
            why.append("%s:%d: %s nodes %s at declared %s (node %s)" % (path, n, toks[0], " ".join(nodes),
                                                                      " ".join(declared), ", ".join(bad)))
    return "; ".join(why) or None


class Args(argparse.ArgumentParser):
    def error(self, message):
        cell = sys.argv[1] if len(sys.argv) > 1 and not sys.argv[1].startswith("-") else "?"
        print("PORTS %s FAIL bad arguments: %s" % (cell, message))
        sys.exit(2)


def main():
    ap = Args(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--spec")
    ap.add_argument("--verilog")
    ap.add_argument("--lef")
    ap.add_argument("--libs", nargs="+")
    ap.add_argument("--bench")
    a = ap.parse_args()
    c = a.cell
    spec = a.spec or "cells/%s/%s.spec" % (c, c)
    try:
        declared = measure.declared_ports(spec)
    except (OSError, measure.DeckError) as e:
        print("PORTS %s FAIL spec %s: %s" % (c, spec, e))
        return 2
    verilog = a.verilog or "cells/%s/%s.v" % (c, c)
    checks = {
        "verilog": lambda: check_verilog(c, verilog, declared, False),
        "verilog_pg": lambda: check_verilog(c, verilog, declared, True),
        "lef": lambda: check_lef(c, a.lef or "lef/%s.lef" % c, declared),
        "liberty": lambda: check_liberty(c, a.libs if a.libs is not None else sorted(glob.glob("lib/rebank__*.lib")),
                                         declared),
        "bench": lambda: check_bench(c, a.bench or "tests/cases/%s.sp" % c, declared),
    }
    failed = []
    for view in VIEWS:
        try:
            why = checks[view]()
        except Unreadable as e:
            why = "cannot read: %s" % e
        print("PORTS %s %s %s" % (c, view, "FAIL " + why if why else "PASS"))
        if why:
            failed.append(view)
    print("PORTS %s %s order %s" % (c, "FAIL " + " ".join(failed) if failed else "PASS", " ".join(declared)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
