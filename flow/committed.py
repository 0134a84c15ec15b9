#!/usr/bin/env python3
"""flow/committed.py -- a committed file that the flow writes equals what the flow writes in this run.

  python3 flow/committed.py TAG COMMITTED GENERATED REMAKE

Prints one verdict line and exits 0 (equal) or 1 (missing or different):
  TAG equal COMMITTED PASS <n> lines identical to GENERATED
  TAG equal COMMITTED FAIL missing (REMAKE, then commit it)
  TAG equal COMMITTED FAIL GENERATED missing
  TAG equal COMMITTED FAIL <n> changed lines against GENERATED (REMAKE updates it; diff below)
followed, on a difference, by the first 40 lines of the unified diff.  Every committed output that CI holds to
its command uses it: the Liberty files (lib_check.py equal), the datasheets (datasheet.py equal) and the reports
(flow/reports.mk).  Standard library only.
"""
import difflib, os, sys


def equal(tag, committed, generated, remake):
    """True if the two files hold the same lines; prints the verdict (and the diff)"""
    if not os.path.isfile(committed):
        print("%s equal %s FAIL missing (%s, then commit it)" % (tag, committed, remake))
        return False
    if not os.path.isfile(generated):
        print("%s equal %s FAIL %s missing" % (tag, committed, generated))
        return False
    a, b = open(committed).read().split("\n"), open(generated).read().split("\n")
    if a == b:
        print("%s equal %s PASS %d lines identical to %s" % (tag, committed, len(a), generated))
        return True
    diff = list(difflib.unified_diff(a, b, committed, generated, n=1, lineterm=""))
    nch = sum(1 for l in diff if l[:1] in "+-" and not l.startswith(("+++", "---")))
    print("%s equal %s FAIL %d changed lines against %s (%s updates it; diff below)" % (tag, committed, nch, generated, remake))
    for l in diff[:40]:
        print("  " + l)
    return False


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: python3 flow/committed.py TAG COMMITTED GENERATED REMAKE")
    sys.exit(0 if equal(*sys.argv[1:]) else 1)
