"""tests/extremes/common.py -- what every both-order test of an extreme uses (tests/extremes/run.py).

A site is one place in flow/ where a worst, least or greatest value is picked that a gate judges, a page
reports or the Liberty holds.  Its test feeds the product's own code unequal inputs with a known answer, once in
the given order and once reversed, and fails when the answer is not picked in either order: a min where a max
belongs (or the other way round) picks the other end.  `lines` are the product lines (regular expressions on
flow/<file>) whose min/max the test covers: run.py's lint holds every min(/max( call in flow/*.py to a site or
to the list of calls that pick no reported value (NOT_EXTREMES in run.py)."""
import collections, os, tempfile

Site = collections.namedtuple("Site", "name file lines test")
SITES = {}
ROOT = None                  # the tree whose flow/ is under test (run.py sites --root)


class Miss(Exception):
    """the product picked the wrong value"""


def site(name, file, *lines):
    def register(test):
        if name in SITES:
            raise SystemExit("tests/extremes: site %s is registered twice" % name)
        SITES[name] = Site(name, file, lines, test)
        return test
    return register


def both_orders(items, pick, want, what):
    """pick(items) in the given order and reversed must both equal want; returns a short account"""
    items = list(items)
    if len(items) < 2 or len(set(map(repr, items))) < 2:
        raise SystemExit("tests/extremes: %s: a both-order test needs two unequal inputs" % what)
    for order, xs in (("given order", items), ("reversed", items[::-1])):
        got = pick(xs)
        if got != want:
            raise Miss("%s, inputs in %s: got %r, expected %r" % (what, order, got, want))
    return "%s: %r in both orders" % (what, want)


def scratch():
    """a scratch folder for one test's files (removed by the runner's process end: tempfile's own cleanup)"""
    d = tempfile.TemporaryDirectory(prefix="extremes.")
    scratch.keep.append(d)
    return d.name


scratch.keep = []
