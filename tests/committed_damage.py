#!/usr/bin/env python3
"""tests/committed_damage.py -- damaged copies of committed generated files (a Liberty corner, a report), made
for the check that holds each committed file to what its command writes in the run (flow/committed.py): every
copy must fail it.  The damages are a fixed list, named in the make rules that run them (flow/char.mk,
flow/reports.mk); each changes figures that no datasheet row reads, as a stale or edited copy would.

  python3 tests/committed_damage.py liberty IN OUT --cell C --pin P --related R --table T --rows 5 6
      the rows (1-based, the index_1 positions) of table T in the timing group of pin P related to R, cell C: every
      value halved
  python3 tests/committed_damage.py report KIND IN OUT
  ... --check TAG GENERATED REMAKE ITEM
      then judge the copy as CI judges the committed file (flow/committed.py TAG OUT GENERATED REMAKE): it must fail
      on exactly the lines changed (2N diff lines); prints `CAUGHT ITEM` or `MISSED ITEM (why)` (exit 1)
      pulse_margin_doubled   reports/pulse.md: the smallest pulse margin doubled where it stands (the pair's
                             min_margin= and margin= in its VERDICT and WORST lines, and "Smallest pulse margin")
      pulse_clkq_halved      reports/pulse.md: the first rebank_detff row of the first corner's table, CLK rise->Q
                             and CLK fall->Q halved
      inv_fall_halved        reports/inv.md: the first cell's "delay A->Y, Y falling" of the first corner, and its
                             ratio, halved
      char_kit_ours_halved   reports/char_kit.md: the first row's own figure ("ours") and its ratio halved

Prints `DAMAGED OUT lines=N` (N lines differ from IN) and exits 0; what it must damage is not there: one line,
exit 2 (with --check: `MISSED ITEM (no damaged copy: why)`, exit 1), nothing written.  Standard library only.
"""
import argparse, contextlib, io, os, re, sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import committed


class NoDamage(Exception):
    pass


def stop(msg):
    raise NoDamage(msg)


def halve(num):
    """a number written as in the file, halved, with as many decimals as it had"""
    dec = len(num.split(".")[1]) if "." in num else 0
    return "%.*f" % (dec, float(num) / 2)


def liberty(lines, a):
    """the line numbers of the rows to halve, found by the group nesting (cell / pin / timing / table)"""
    stack, related, rows, table_at = [], {}, [], None
    for i, line in enumerate(lines):
        s = line.strip()
        m = re.match(r'(\w+)\s*\((.*)\)\s*\{$', s)
        if m:
            stack.append((m.group(1), m.group(2).split(",")[0].strip().strip('"'), i))
            if m.group(1) == a.table:
                table_at = i
            continue
        m = re.match(r'related_pin\s*:\s*"([^"]*)"', s)
        if m and stack and stack[-1][0] == "timing":
            related[stack[-1][2]] = m.group(1)
        if s.startswith("}"):
            if not stack:
                stop("%d: a '}' closes no group" % (i + 1))
            kind, name, at = stack.pop()
            if kind == a.table and table_at == at:
                path = {k: n for k, n, _ in stack}
                timing = next((t for k, _, t in stack if k == "timing"), None)
                if path.get("cell") == a.cell and path.get("pin") == a.pin and related.get(timing) == a.related:
                    vals = [j for j in range(at, i) if re.match(r'\s*(values\()?"', lines[j]) and "index_" not in lines[j]]
                    rows = [vals[r - 1] for r in a.rows if 0 < r <= len(vals)]
                    if len(rows) != len(a.rows):
                        stop("%s of %s/%s related to %s has %d rows, not rows %s" % (a.table, a.cell, a.pin, a.related,
                                                                                     len(vals), a.rows))
                    return rows
    stop("no table %s in the timing of pin %s related to %s, cell %s" % (a.table, a.pin, a.related, a.cell))


def damage_liberty(a):
    lines = open(a.inp).read().split("\n")
    rows = liberty(lines, a)
    for j in rows:
        lines[j] = re.sub(r"-?[0-9]+\.[0-9]+", lambda m: halve(m.group(0)), lines[j])
    return lines, rows


def damage_report(a):
    lines = open(a.inp).read().split("\n")
    changed = []

    def put(j, new):
        if new != lines[j]:
            lines[j] = new
            if j not in changed:
                changed.append(j)

    if a.kind == "pulse_margin_doubled":
        j = next((j for j, l in enumerate(lines) if re.match(r"- Smallest pulse margin: -?[0-9]+ ps", l)), None)
        if j is None:
            stop("%s has no 'Smallest pulse margin' line" % a.inp)
        v = re.match(r"- Smallest pulse margin: (-?[0-9]+) ps", lines[j]).group(1)
        put(j, lines[j].replace(": %s ps" % v, ": %d ps" % (2 * int(v)), 1))
        for k, l in enumerate(lines):
            if re.search(r"\b(min_)?margin=%sps\b" % v, l):
                put(k, re.sub(r"\b((?:min_)?margin=)%sps\b" % v, lambda m: "%s%dps" % (m.group(1), 2 * int(v)), l))
        if len(changed) < 2:
            stop("%s: the smallest margin %s ps stands in no VERDICT or WORST line" % (a.inp, v))
    elif a.kind == "pulse_clkq_halved":
        j = next((j for j, l in enumerate(lines) if l.startswith("| rebank_detff")), None)
        if j is None:
            stop("%s has no rebank_detff row" % a.inp)
        cols = lines[j].split("|")
        if not all(re.fullmatch(r" [0-9]+ ", cols[k]) for k in (4, 5)):
            stop("%s:%d: no CLK rise->Q and fall->Q figures in columns 4 and 5" % (a.inp, j + 1))
        cols[4], cols[5] = (" %s " % halve(cols[k].strip()) for k in (4, 5))
        put(j, "|".join(cols))
    elif a.kind == "inv_fall_halved":
        j = next((j for j, l in enumerate(lines) if l.startswith("| delay A->Y, Y falling (ps) |")), None)
        if j is None:
            stop("%s has no 'delay A->Y, Y falling' row" % a.inp)
        cols = lines[j].split("|")
        cols[2], cols[4] = (" %s " % halve(cols[k].strip()) for k in (2, 4))
        put(j, "|".join(cols))
    elif a.kind == "char_kit_ours_halved":
        j = next((j for j, l in enumerate(lines) if re.match(r"\| sky130_fd_sc_hd__\w+ \| [^|]+ \| -?[0-9.]+ \| -?[0-9.]+ \| -?[0-9.]+ \|$", l)), None)
        if j is None:
            stop("%s has no row of a kit cell with ours, kit and ratio" % a.inp)
        cols = lines[j].split("|")
        cols[3], cols[5] = (" %s " % halve(cols[k].strip()) for k in (3, 5))
        put(j, "|".join(cols))
    else:
        stop("unknown report damage %s" % a.kind)
    return lines, changed


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("liberty")
    s.add_argument("inp"); s.add_argument("out")
    s.add_argument("--cell", required=True); s.add_argument("--pin", required=True); s.add_argument("--related", required=True)
    s.add_argument("--table", required=True); s.add_argument("--rows", type=int, nargs="+", required=True)
    s = sub.add_parser("report")
    s.add_argument("kind"); s.add_argument("inp"); s.add_argument("out")
    for s in sub.choices.values():
        s.add_argument("--check", nargs=4, metavar=("TAG", "GENERATED", "REMAKE", "ITEM"))
    a = ap.parse_args()
    try:
        if not os.path.isfile(a.inp):
            stop("no file %s" % a.inp)
        lines, changed = (damage_liberty if a.cmd == "liberty" else damage_report)(a)
        if not changed:
            stop("%s: nothing changed" % a.inp)
    except NoDamage as e:
        if a.check:
            print("MISSED %s (no damaged copy: %s)" % (a.check[3], e))
            return 1
        print("committed_damage.py: %s" % e, file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    open(a.out + ".tmp", "w").write("\n".join(lines))
    os.replace(a.out + ".tmp", a.out)
    print("DAMAGED %s lines=%d" % (a.out, len(changed)))
    if not a.check:
        return 0
    tag, generated, remake, item = a.check
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        same = committed.equal(tag, a.out, generated, remake)
    verdict = buf.getvalue().split("\n")[0]
    print(verdict)
    if not same and re.match(r"%s equal \S+ FAIL %d changed lines " % (re.escape(tag), 2 * len(changed)), verdict):
        print("CAUGHT %s" % item)
        return 0
    print("MISSED %s (the check must fail on exactly the %d changed lines)" % (item, len(changed)))
    return 1


if __name__ == "__main__":
    sys.exit(main())
