#!/usr/bin/env python3
"""flow/orfs/route_drc.py REPORT LOG TOP -- the detailed router's DRC verdict on a block, from what it wrote.

REPORT is ORFS's reports/.../5_route_drc.rpt (detailed_route -output_drc: one `violation type: <rule>` line per
violation left after the last iteration, an empty file when none is left), LOG its logs/.../5_2_route.log.
Both are read, and must agree: the log must say the router finished (`[INFO DRT-0198] Complete detail routing.`),
and its last `Number of violations = N.` must be the number of violations in REPORT.  A missing or unreadable
report is never taken as 0 (the router writes it whatever the count; without it nothing was judged).
Prints   ROUTE_DRC <top> <count>                   then   ROUTE_DRC_RULE <top> <count> <violation type>  per type
or       ROUTE_DRC <top> ERROR <why>
Exit 0 when the count is 0, 1 when it is above 0, 2 when the run cannot be judged.
"""
import os, re, sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lvs_verdict import Unjudged, read  # noqa: E402  (a file that cannot be read is no verdict, as for LVS)


def judge(report, log):
    rpt, txt = read(report), read(log)
    types = re.findall(r"^\s*violation type:\s*(.*?)\s*$", rpt, re.M)
    if rpt.strip() and not types:
        raise Unjudged("%s is not empty but holds no 'violation type:' line (an unknown format)" % report)
    if "[INFO DRT-0198] Complete detail routing." not in txt:
        raise Unjudged("%s: no 'DRT-0198 Complete detail routing' (the router did not finish)" % log)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", txt)
    if not counts:
        raise Unjudged("%s: no 'Number of violations = N.' line" % log)
    if int(counts[-1]) != len(types):
        raise Unjudged("%s says %s violations after the last iteration, %s lists %d"
                       % (log, counts[-1], report, len(types)))
    per = {}
    for t in types:
        per[t] = per.get(t, 0) + 1
    return len(types), sorted(per.items())


def main(argv):
    if len(argv) != 4:
        print("usage: flow/orfs/route_drc.py REPORT LOG TOP", file=sys.stderr)
        return 2
    report, log, top = argv[1:]
    try:
        n, per = judge(report, log)
    except Unjudged as e:
        print("ROUTE_DRC %s ERROR %s" % (top, e))
        return 2
    print("ROUTE_DRC %s %d" % (top, n))
    for t, k in per:
        print("ROUTE_DRC_RULE %s %d %s" % (top, k, t))
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
