#!/usr/bin/env python3
"""flow/lvs_verdict.py -- the LVS verdict of one cell: netgen's report and the port order of both netlists.

  python3 flow/lvs_verdict.py CELL REPORT LAYOUT SCHEMATIC SPEC        (flow/lvs.sh runs it after netgen)

PASS only if all of these hold:
  - the report is whole: its last `Final result:` line is followed by the line `.` that netgen writes after a
    clean comparison (a report cut anywhere before it cannot be judged);
  - that line says `Circuits match uniquely.` and the report has no `Property errors` (netgen reports W/L
    outside its setup's tolerance beside a unique match);
  - the .subckt CELL line of SCHEMATIC and of LAYOUT lists the ports in the cell's declared order
    (flow/measure.py declared_ports: the spec's inputs, VGND VNB VPB VPWR, its outputs).  netgen pairs
    top-level pins by name and never compares their order, yet every positional instance (a SPICE X line,
    a netlister's CDL) connects by it.
Prints  LVS <cell> PASS   or   LVS <cell> FAIL <why>   (netgen's mismatch as `FAIL Final result: ...`).
Exit 0 pass, 1 a judged failure (a netgen mismatch, property errors, a port order), 2 when it cannot be judged
(a missing or unreadable file, no .subckt CELL, a spec without inputs/outputs, a report cut short).
"""
import os, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402  (the project's spec reader)


class Unjudged(Exception):
    pass


def read(path):
    try:
        return open(path, errors="replace").read()
    except OSError as e:
        raise Unjudged("cannot read %s: %s" % (path, e.strerror))


def ports_of(path, cell):
    try:
        return measure.subckt_ports([path], cell)
    except OSError as e:
        raise Unjudged("cannot read %s: %s" % (path, e.strerror))
    except measure.DeckError as e:
        raise Unjudged(str(e))


def report_verdict(path):
    """(None, '') for a clean comparison, else (True, why) for a judged failure; Unjudged if cut short"""
    lines = [l.rstrip() for l in read(path).split("\n")]
    finals = [i for i, l in enumerate(lines) if l.startswith("Final result:")]
    if not finals:
        raise Unjudged("%s has no 'Final result:' line (netgen did not finish or the report was cut short)" % path)
    final = lines[finals[-1]]
    after = [l for l in lines[finals[-1] + 1:] if l.strip()]
    if final != "Final result: Circuits match uniquely.":
        return True, final
    if any("Property errors" in l for l in lines):
        return True, "property errors (W/L outside the netgen setup's tolerance), see %s" % path
    if after != ["."]:
        raise Unjudged("%s ends without netgen's closing '.' after its final result (cut short)" % path)
    return None, ""


def verdict(cell, report, layout, schematic, spec):
    try:
        declared = measure.declared_ports(spec)
    except OSError as e:
        raise Unjudged("cannot read %s: %s" % (spec, e.strerror))
    except measure.DeckError as e:
        raise Unjudged(str(e))
    sch, lay = ports_of(schematic, cell), ports_of(layout, cell)
    failed, why = report_verdict(report)
    if failed:
        return why
    for name, path, got in (("schematic", schematic, sch), ("layout", layout, lay)):
        if got != declared:
            return "port order of the %s %s is '%s', the declared order (%s) is '%s'" % (
                name, path, " ".join(got), spec, " ".join(declared))
    return ""


def main(argv):
    if len(argv) != 6:
        print("usage: flow/lvs_verdict.py CELL REPORT LAYOUT SCHEMATIC SPEC", file=sys.stderr)
        return 2
    cell = argv[1]
    try:
        why = verdict(*argv[1:])
    except Unjudged as e:
        print("LVS %s FAIL %s" % (cell, e))
        return 2
    print("LVS %s %s" % (cell, "FAIL " + why if why else "PASS"))
    return 1 if why else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
