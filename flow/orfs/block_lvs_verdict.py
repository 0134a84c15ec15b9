#!/usr/bin/env python3
"""flow/orfs/block_lvs_verdict.py TOP REPORT -- the LVS verdict of a block, read from netgen's report.

The report's judgement is the cells' own (flow/lvs_verdict.py report_verdict: the last `Final result:` line is
`Circuits match uniquely.`, netgen's closing `.` follows it, no `Property errors`); a block has no declared port
order, so that part of the cell check is not asked.  One more condition: every rebank_* class in the block's own
subcircuit summary was compared on its own (a `Subcircuit summary` of that cell that ends `Netlists match
uniquely.`), i.e. each Rebank cell of the block was matched at transistor level against its CDL view, not taken as
a black box or flattened.
Prints  LVS <top> PASS devices=<n> nets=<n> cells=<cell>:<instances>,...   or   LVS <top> FAIL <why>
Exit 0 pass, 1 a judged failure (netgen's mismatch as `FAIL Final result: ...`), 2 when it cannot be judged.
"""
import os, re, sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import lvs_verdict  # noqa: E402  (the cells' report judgement)


def sections(text):
    """(circuit name, section lines) for each 'Subcircuit summary:' of the report, in order"""
    lines = text.split("\n")
    out = []
    for i, l in enumerate(lines):
        if l.startswith("Subcircuit summary:") and i + 1 < len(lines):
            m = re.match(r"Circuit 1: (\S+)", lines[i + 1])
            if m:
                j = i + 2
                while j < len(lines) and not lines[j].startswith("Subcircuit pins:"):
                    j += 1
                out.append((m.group(1), lines[i + 2:j]))
    return out


def verdict(top, report):
    failed, why = lvs_verdict.report_verdict(report)
    if failed:
        return why, ""
    secs = sections(lvs_verdict.read(report))
    tops = [body for name, body in secs if name == top]
    if not tops:
        raise lvs_verdict.Unjudged("%s has no subcircuit summary of %s" % (report, top))
    body = tops[-1]
    cells = re.findall(r"^(rebank_\w+) \((\d+)\)", "\n".join(body), re.M)
    nums = dict(re.findall(r"^Number of (devices|nets): (\d+)", "\n".join(body), re.M))
    if not cells:
        return "the summary of %s in %s names no rebank_* cell" % (top, report), ""
    matched = {name for name, b in secs if any(l.startswith("Netlists match uniquely.") for l in b)}
    for name, _ in cells:
        if name not in matched:
            return "%s was not compared at transistor level (no summary of its own that matches uniquely in %s)" % (
                name, report), ""
    return "", "devices=%s nets=%s cells=%s" % (nums.get("devices", "?"), nums.get("nets", "?"),
                                                 ",".join("%s:%s" % c for c in sorted(cells)))


def main(argv):
    if len(argv) != 3:
        print("usage: flow/orfs/block_lvs_verdict.py TOP REPORT", file=sys.stderr)
        return 2
    top, report = argv[1:]
    try:
        why, what = verdict(top, report)
    except lvs_verdict.Unjudged as e:
        print("LVS %s FAIL %s" % (top, e))
        return 2
    print("LVS %s %s" % (top, "FAIL " + why if why else "PASS " + what))
    return 1 if why else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
