#!/usr/bin/env python3
"""flow/drc_report.py -- the DRC verdict of one top cell, read from what a DRC engine wrote.

  python3 flow/drc_report.py magic LOG TOP       Magic's log of flow/magic_drc.tcl (flow/magic_drc.sh runs both)
  python3 flow/drc_report.py klayout LYRDB TOP   the report database of the kit's KLayout deck (flow/klayout_drc.sh)

Prints   MAGIC_DRC <top> <count>    then   MAGIC_DRC_RULE <top> <tiles> <reason>    one per reason
         KLAYOUT_DRC <top> <count>  then   KLAYOUT_DRC_RULE <top> <count> <rule>    one per violated rule
or       <TAG> <top> ERROR <why>
Exit 0 when the count is 0, 1 when it is above 0, 2 when the report cannot be judged: the file is missing or
unreadable, its count line is missing, doubled or not a whole number, a rule line does not parse, the Magic log
lacks the end line magic_drc.tcl writes after its rule lines (a run cut short), the engine reported an error, the
KLayout report is no report database, names another top cell or has no items section.  A count that cannot be
read is never taken as 0.
"""
import re, sys
import xml.etree.ElementTree as ET


class Unjudged(Exception):
    pass


def magic(path, top):
    count, rules, ended = None, [], False
    for n, line in enumerate(open(path, errors="replace"), 1):
        t = line.split(None, 3)
        if not t or not t[0].startswith("MAGIC_DRC"):
            continue
        where = "%s:%d" % (path, n)
        if len(t) < 2 or t[1] != top:
            raise Unjudged("%s: a line for another top cell: %s" % (where, line.strip()))
        if t[0] == "MAGIC_DRC":
            if len(t) > 2 and t[2] == "ERROR":
                raise Unjudged("%s: Magic reported: %s" % (where, line.strip()))
            if count is not None:
                raise Unjudged("%s: a second count line" % where)
            if len(t) != 3 or not re.fullmatch(r"\d+", t[2]):
                raise Unjudged("%s: the count line does not end in a whole number: %s" % (where, line.strip()))
            count = int(t[2])
        elif t[0] == "MAGIC_DRC_RULE":
            if count is None or len(t) < 4 or not re.fullmatch(r"\d+", t[2]):
                raise Unjudged("%s: a rule line that does not parse (or comes before the count): %s" % (where, line.strip()))
            rules.append((t[3].strip(), int(t[2])))
        elif t[0] == "MAGIC_DRC_END":
            ended = True
        else:
            raise Unjudged("%s: unknown line %s" % (where, line.strip()))
    if count is None:
        raise Unjudged("%s: no count line 'MAGIC_DRC %s <n>'" % (path, top))
    if not ended:
        raise Unjudged("%s: no end line 'MAGIC_DRC_END %s' after the rule lines (the run was cut short)" % (path, top))
    if count == 0 and rules:
        raise Unjudged("%s: count 0 but %d rule line(s)" % (path, len(rules)))
    return count, ["%d %s" % (k, why) for why, k in rules]


def klayout(path, top):
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise Unjudged("%s: not a report database: %s" % (path, e))
    if root.tag != "report-database":
        raise Unjudged("%s: root element <%s>, not <report-database>" % (path, root.tag))
    cells = [c.findtext("name") for c in root.iter("cell")]
    if top not in cells:
        raise Unjudged("%s: the report is for cell(s) %s, not %s" % (path, cells, top))
    items = root.find("items")
    if items is None:
        raise Unjudged("%s: no <items> section" % path)
    per = {}
    for i, it in enumerate(items.findall("item"), 1):
        cat = (it.findtext("category") or "").strip().strip("'")
        if not cat:
            raise Unjudged("%s: item %d has no category" % (path, i))
        per[cat] = per.get(cat, 0) + 1
    return sum(per.values()), ["%d %s" % (k, rule) for rule, k in sorted(per.items())]


def main(argv):
    if len(argv) != 4 or argv[1] not in ("magic", "klayout"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    engine, path, top = argv[1:]
    tag = engine.upper() + "_DRC"
    try:
        try:
            count, rules = (magic if engine == "magic" else klayout)(path, top)
        except OSError as e:
            raise Unjudged("cannot read %s: %s" % (path, e.strerror))
    except Unjudged as e:
        print("%s %s ERROR %s" % (tag, top, e))
        return 2
    print("%s %s %d" % (tag, top, count))
    for r in rules:
        print("%s_RULE %s %s" % (tag, top, r))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
