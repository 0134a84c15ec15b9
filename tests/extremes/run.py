#!/usr/bin/env python3
"""tests/extremes/run.py -- every worst, least or greatest value the flow judges, reports or writes to Liberty,
tested on unequal inputs in both orders (tests/extremes/sites_*.py), and planted min/max swaps caught.

  python3 tests/extremes/run.py sites [--root DIR]   each site's test on the flow/ of DIR (default: this checkout):
                                                      `PASS|FAIL extreme/<site> (...)`
  python3 tests/extremes/run.py lint [--root DIR]    every min( / max( call in DIR/flow/*.py belongs to a site (its
                                                      `lines`) or to NOT_EXTREMES below, every entry still matches a
                                                      line, every site has a planted swap in tests/extremes/damage.txt
                                                      and every patch in tests/extremes/patches/ is listed there
  python3 tests/extremes/run.py damage                each line of tests/extremes/damage.txt: the patch (a deliberate
                                                      test bug) applied to a copy of flow/ and cells/, then `sites` on
                                                      the copy must fail that line's site: `PASS|FAIL damage/extreme/<patch>`
  python3 tests/extremes/run.py all                   the three, in that order
Exit 1 if any line is a FAIL.  A test that crashes, a patch that does not apply and a copy whose run prints no line
for the site are failures, never passes.  The lint sees Python calls of min and max only; a pick made another way has
its site and its planted bug all the same, and no lint line: a comparison in a loop (pulse.py's per-pair worst row,
report_pulse.py's smallest margin), a search over sorted trials (measure.py's least passing offset of a constraint
sweep), an ngspice `.meas ... max|min` (pulse.py's P peak, PB trough and P after the pulse)."""
import argparse, glob, importlib, os, re, subprocess, sys, tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import checkout_copy  # noqa: E402  (the copy of flow/ and the patch, as every planted-bug test makes them)

CHECKOUT = checkout_copy.CHECKOUT
DAMAGE_LIST = os.path.join(HERE, "damage.txt")
CALL = re.compile(r"\b(min|max)\(")

# min/max calls in flow/ that pick no value a gate judges, a page reports or the Liberty holds: (file, line
# pattern, what the call does)
NOT_EXTREMES = [
    ("damage.py", r"if min\(bb\.width\(\), bb\.height\(\)\) < minw", "a box's width is its shorter side (which boxes the LEF damage may grow)"),
    ("damage.py", r"obs_at = max\(i for i, s in enumerate\(keep\)", "the index of the cell's last END line (where OBS goes)"),
        ("inner_cut.py", r"parent\[max\(a, b\)\] = min\(a, b\)", "union-find: the smaller index becomes the root"),
    ("lib_check.py", r"min\(max\(load, i2\[0\]\), i2\[-1\]\)", "clamps the reference load into the table's load range"),
    ("lib_resim.py", r"self\.tstop = max\(self\.tstop, stim\.t\)", "a deck's stop time (the end of its longest instance)"),
    ("lib_resim.py", r"range\(max\(1, bisect\(t, t0\)\), min\(len\(t\), bisect\(t, t1\) \+ 1\)\)",
     "the sample indices a crossing search walks, clamped to the wave"),
    ("lib_resim.py", r"s\.t = max\(s\.t, t50 \+ slew", "the time of the constraint runner's next stimulus event"),
    ("lib_resim.py", r"t_c = t0 \+ 0\.5e-9 \+ max\(x, 0\.0\)", "a latch setup trial's closing edge (its data edge x before)"),
    ("lib_resim.py", r"t_c = t_ref \+ 1e-9 \+ max\(-x, 0\.0\)", "a latch hold trial's closing edge (its data edge x after)"),
    ("lib_resim.py", r"t_e = t0 \+ 0\.5e-9 \+ max\(x, 0\.0\)", "a flip-flop setup trial's clock edge (its data edge x before)"),
    ("lib_resim.py", r"t_e = t0 \+ 1\.3e-9 \+ max\(-x, 0\.0\)", "a flip-flop hold trial's clock edge (its data edge x after)"),
    ("lib_resim.py", r"\(\"nominal\", max\(hi, 0\.0\) \+ NOMINAL\)", "the offset of a constraint's nominal trial, far beyond the band"),
    ("liberty.py", r"dec = max\(1, SIG - 1 - e\)", "the number of decimals a number is printed with"),
    ("measure.py", r"length = min\(length, slew / 0\.6", "a stimulus segment's length"),
    ("measure.py", r"t = 0\.3e-9 \+ 30e3 \* cmax \+ max\(", "a transient's stop time"),
    ("measure.py", r"cmax = max\(max\(g\[1\]\.values\(\)\) for g in part\)", "the largest load of a deck part sets its time step"),
    ("measure.py", r"jm = min\(3, ns - 1\)", "an index into the slew axis"),
    ("measure.py", r"base = max\(cell\.half_period, 1\.6 \* max\(", "the stimulus clock's half period"),
    ("measure.py", r"s\.t = max\(t_[ce] \+ 0\.9 \* H", "the time of the next stimulus event"),
    ("measure.py", r"chunk = max\(1, -\(-len\(trials\) // parts\)\)", "decks per sweep round"),
    ("measure.py", r"v='max\(0, -i\(vin_", "an ngspice B-source expression (the charge a driver delivers), not Python"),
    ("model_x.py", r"c\.phase = max\(PHASE_PS, int\(float\(sp\.get\(\"clk_phase_ps\"", "the clock half period of the X test's stimulus"),
    ("ngdeck.py", r"threading\.Semaphore\(max\(1, n - 1\)\)", "a thread count"),
    ("pin_access.py", r"slot = width \+ \(max\(OFFSETS\) \+ 2\) \* site", "the placement slot of the test instances"),
    ("png.py", r"scale = min\(150\.0, 1600\.0 / bb\.width\(\)\)", "the picture's scale"),
    ("sim.py", r"tstop = max\(tstop, t \* 1\.05\)", "a transient's stop time (the latest EXPECT sample plus 5 %)"),
    ("pulse.py", r"cf\.ThreadPoolExecutor\(max\(1, min\(a\.j, len\(jobs\)\)\)\)", "a thread count"),
]


def load_sites():
    sys.path.insert(0, HERE)
    import common
    for f in sorted(glob.glob(os.path.join(HERE, "sites_*.py"))):
        importlib.import_module(os.path.splitext(os.path.basename(f))[0])
    return common


def cmd_sites(root):
    sys.path.insert(0, os.path.join(root, "flow"))      # the product under test: these imports resolve to DIR/flow
    common = load_sites()
    common.ROOT = root
    bad = 0
    for name, s in sorted(common.SITES.items()):
        try:
            line = "PASS extreme/%s (%s)" % (name, s.test())
        except common.Miss as e:
            line = "FAIL extreme/%s (%s)" % (name, e)
        except BaseException as e:               # SystemExit too: a test that cannot run is a failure
            line = "FAIL extreme/%s (the test did not run: %s: %s)" % (name, type(e).__name__, str(e)[:200])
        bad += line.startswith("FAIL")
        print(line, flush=True)
    return 1 if bad else 0


def damage_list():
    out = []
    for n, l in enumerate(open(DAMAGE_LIST), 1):
        if l.strip() and not l.startswith("#"):
            t = l.split()
            if len(t) != 2:
                raise SystemExit("tests/extremes/damage.txt:%d: not '<patch> <site>': %r" % (n, l.rstrip()))
            out.append((n, t[0], t[1]))
    return out


def cmd_lint(root):
    common = load_sites()
    why = []
    used = set()
    for f in sorted(glob.glob(os.path.join(root, "flow", "*.py"))):
        base = os.path.basename(f)
        pats = [("site " + s.name, p) for s in common.SITES.values() if s.file == base for p in s.lines] + \
               [("not an extreme", p) for fl, p, _ in NOT_EXTREMES if fl == base]
        for n, l in enumerate(open(f), 1):
            if not CALL.search(l.split("#")[0] if not l.lstrip().startswith("#") else ""):
                continue
            hit = [(k, p) for k, p in pats if re.search(p, l)]
            used.update(hit)
            if len(hit) != 1:
                why.append("flow/%s:%d: %s: %s" % (base, n, "no site covers this min/max and NOT_EXTREMES does not list it"
                                                   if not hit else "matched by %d entries" % len(hit), l.strip()[:100]))
    for s in common.SITES.values():
        for p in s.lines:
            if ("site " + s.name, p) not in used:
                why.append("site %s: no min/max line of flow/%s matches %r" % (s.name, s.file, p))
    for fl, p, _ in NOT_EXTREMES:
        if ("not an extreme", p) not in used:
            why.append("NOT_EXTREMES: no min/max line of flow/%s matches %r" % (fl, p))
    dl = damage_list()
    listed = {p for _, p, _ in dl}
    for n, p, s in dl:
        if s not in common.SITES:
            why.append("tests/extremes/damage.txt:%d: no site %s" % (n, s))
        if not os.path.isfile(os.path.join(CHECKOUT, p)):
            why.append("tests/extremes/damage.txt:%d: no file %s" % (n, p))
    for s in sorted(set(common.SITES) - {s for _, _, s in dl}):
        why.append("site %s has no planted swap in tests/extremes/damage.txt" % s)
    for p in sorted(glob.glob(os.path.join(HERE, "patches", "*.patch"))):
        if os.path.relpath(p, CHECKOUT) not in listed:
            why.append("%s is not in tests/extremes/damage.txt" % os.path.relpath(p, CHECKOUT))
    if why:
        print("FAIL extreme/lint (%d: %s)" % (len(why), "; ".join(why[:4])))
        return 1
    print("PASS extreme/lint (%d sites, %d min/max calls that pick no reported value, %d planted swaps)"
          % (len(common.SITES), len(NOT_EXTREMES), len(dl)))
    return 0


def cmd_damage():
    bad = 0
    for n, patch, site in damage_list():
        name = "damage/extreme/" + os.path.splitext(os.path.basename(patch))[0]
        with tempfile.TemporaryDirectory(prefix="extremes_damage.") as copy:
            try:
                checkout_copy.folders(copy, ("flow", "cells"))
                checkout_copy.apply_patch(copy, patch)
                applied = ""
            except checkout_copy.CopyError as e:
                applied = str(e)
            if applied:
                line = "FAIL %s (%s)" % (name, applied[:240])
            else:
                r = subprocess.run([sys.executable, os.path.abspath(__file__), "sites", "--root", copy],
                                   capture_output=True, text=True)
                mine = [l for l in r.stdout.splitlines() if l.startswith(("PASS extreme/%s " % site, "FAIL extreme/%s " % site))]
                if r.returncode == 1 and mine and mine[0].startswith("FAIL"):
                    line = "PASS %s (caught: %s)" % (name, mine[0][len("FAIL "):][:220])
                elif not mine:
                    line = "FAIL %s (the run on the copy printed no line of site %s, exit %d: %s)" % (
                        name, site, r.returncode, (r.stdout + r.stderr).strip().splitlines()[-1:] or "no output")
                else:
                    line = "FAIL %s (not caught: %s)" % (name, mine[0][:220])
        bad += line.startswith("FAIL")
        print(line, flush=True)
    return 1 if bad else 0


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=["sites", "lint", "damage", "all"])
    ap.add_argument("--root", default=CHECKOUT)
    a = ap.parse_args()
    root = os.path.abspath(a.root)
    if a.mode == "all":
        rc = [subprocess.run([sys.executable, os.path.abspath(__file__), m, "--root", root]).returncode
              for m in ("sites", "lint")] + [cmd_damage()]
        return 1 if any(rc) else 0
    return {"sites": lambda: cmd_sites(root), "lint": lambda: cmd_lint(root), "damage": cmd_damage}[a.mode]()


if __name__ == "__main__":
    sys.exit(main())
