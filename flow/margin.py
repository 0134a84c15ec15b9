#!/usr/bin/env python3
"""flow/margin.py -- the pulse margin of the pulse family as make targets (flow/margin.mk).

  python3 flow/margin.py json CELL --out build/margin/CELL.json PAIR_TSV...
      the datasheet's margin JSON (flow/README-views.md) of CELL from the flow/pulse.py tables of every
      generator+latch pair CELL is part of (build/margin/pairs/<dpgen>__<plat>.tsv); for a composite cell
      (spec key compose, e.g. rebank_detff_1) the one pair of its parts, light-load rows only (one latch on
      P/PB, as inside the cell)
  python3 flow/margin.py verdict PAIR_TSV [--txt PAIR_TXT] [--grid CORNER:TEMP:VDD ...]
      the margin gate of one pair on flow/pulse.py's table: `MARGIN <dpgen>+<plat> PASS|FAIL ...`; exit 1
      unless every point of the grid (default: the full sign-off grid, tt/ss/ff/sf/fs x -40/27/125 C x
      1.60/1.80/1.95 V) is in the table with all its rows and every row has margin > 0 and no flag
      (pulse.row_ok).  --txt adds pulse.py's detail lines; --grid names a smaller grid (the gate's fixtures,
      tests/cases/gates/margin/)
  python3 flow/margin.py damage gen|latch IN_PEX SPEC OUT_PEX
      a damaged copy of an extracted netlist, on which flow/pulse.py must FAIL (flow/margin.mk damage stamps):
      gen    the generator's devices of L = delay_l (its delayed-clock inverter) at L 0.15: the pulse collapses
             into a runt (rebank_dpgen_1 + plat_1 at tt: no clean pulse)
      latch  the latch's devices gated by its clock pins (lib_clock, lib_clock_complement) at L 2.0: capture
             needs a wider pulse than the generator gives (tt: 705 ps against a 567 ps pulse, margin -111 ps)

JSON rows: per pair and process corner the grid point with the smallest margin (over -40/27/125 C x
1.60/1.80/1.95 V, rated and light load, both CLK edges, both CLK slews), and per pair the point with the
lowest ratio; value = the generator's P pulse width (50 %), required = the narrowest pulse the latch
captures (both 0 and 1).  Rows are in a fixed order and numbers rounded to 0.1 ps: deterministic.
"""
import csv, json, os, re, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure, ngdeck, pulse

PROC = ["tt", "ss", "ff", "sf", "fs"]


def read_tsv(path):
    rows = []
    with open(path) as f:                      # '#' lines: comments of the gate's fixtures (tests/cases/gates/margin)
        kept = [(n, l) for n, l in enumerate(f, 1) if not l.startswith("#")]
    for (n, _), r in zip(kept[1:], csv.DictReader((l for _, l in kept), delimiter="\t")):
        for k, conv in [(k, float) for k in ("temp", "vdd", "pw_ps", "cap_ps", "margin_ps", "ratio", "clk_slew_ps",
                                             "wire_fF")] + [("latches", int)]:
            try:
                r[k] = conv(r[k])
            except (TypeError, ValueError):
                raise SystemExit("margin.py: %s:%d: %s is not a number: %r" % (path, n, k, r.get(k)))
        rows.append(r)
    return rows


def cond_text(r, plat):
    load = ("rated load: %d x %s + %g fF" % (r["latches"], plat, r["wire_fF"]) if r["cond"].startswith("r")
            else "light load: 1 x %s" % plat)
    return "%g C %.2f V, %s, CLK %s edge, CLK slew %.0f ps%s" % (
        r["temp"], r["vdd"], load, r["edge"], r["clk_slew_ps"], (", " + r["flags"]) if r.get("flags") else "")


def key(r):
    m = r["margin_ps"]
    return (m if m == m else -1e99, r["corner"], r["temp"], r["vdd"], r["cond"], r["edge"])


def span(values):
    """the range of the sweep page's pulse widths: `smallest..largest` (ps)"""
    return "%.0f..%.0f" % (min(values), max(values))


def composite_parts(cell):
    """The part cells of a composite cell (its spec's compose key), or []."""
    spec = measure.read_spec(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", cell, cell + ".spec"))
    return [p.split(":")[0] for p in spec.get("compose", "").split()]


def cmd_json(cell, out, tsvs):
    rows = []
    pairs = []
    parts = composite_parts(cell)
    for t in sorted(tsvs):
        m = re.match(r"(.+?)__(.+)\.tsv$", os.path.basename(t))
        if not m:
            raise SystemExit("margin.py: %s is not <dpgen>__<plat>.tsv" % t)
        dg, pl = m.group(1), m.group(2)
        if (sorted(parts) != sorted([dg, pl])) if parts else cell not in (dg, pl):
            raise SystemExit("margin.py: %s is not a pair of %s" % (t, cell))
        pairs.append("%s + %s" % (dg, pl))
        data = read_tsv(t)
        if parts:                 # inside the cell the generator drives one latch: the light-load rows
            data = [r for r in data if not r["cond"].startswith("r")]
        if not data:
            raise SystemExit("margin.py: %s has no rows" % t)
        tag = ("its parts %s + %s" % (dg, pl)) if parts else "with %s" % (pl if cell == dg else dg)
        for p in PROC:
            sel = [r for r in data if r["corner"] == p]
            if not sel:
                raise SystemExit("margin.py: %s has no %s rows (a partial grid is not a sign-off result)" % (t, p))
            w = min(sel, key=key)
            rows.append({"corner": p, "condition": "%s; %s" % (tag, cond_text(w, pl)),
                         "value": round(w["pw_ps"], 1), "required": round(w["cap_ps"], 1)})
        lo = min(data, key=lambda r: (r["ratio"] if r["ratio"] == r["ratio"] else -1e99,) + key(r)[1:])
        rows.append({"corner": lo["corner"], "condition": "%s; lowest ratio: %s" % (tag, cond_text(lo, pl)),
                     "value": round(lo["pw_ps"], 1), "required": round(lo["cap_ps"], 1)})
    if not rows:
        raise SystemExit("margin.py: no pair for %s" % cell)
    bad = [r for r in rows if r["value"] != r["value"] or r["required"] != r["required"]]
    if bad:                       # no pulse or no capture at some point: no number to print (the pair's test fails)
        raise SystemExit("margin.py: %s: no pulse width or capture result at %s" % (cell, bad[0]["condition"]))
    doc = {"format": 1, "cell": cell, "kind": "pulse",
           "what": "P pulse width of the generator minus the narrowest pulse the latch captures, each row the smallest "
                   "margin of a process corner over -40/27/125 C x 1.60/1.80/1.95 V, %s, both CLK edges "
                   "and CLK slews 50 ps and the rated slew (pairs: %s)" % (
                       "light load (one latch; the cell's own P/PB wiring is not in the parts' extractions)" if parts
                       else "rated and light load", "; ".join(pairs)),
           "unit": "ps", "models": ngdeck.MODEL_SET,
           "source": "flow/pulse.py on the Magic-extracted netlists build/ext/C/C.pex.spice (tests/cases/pulse/*.sp), via flow/margin.mk",
           "rows": rows}
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(doc, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(out + ".tmp", out)
    w = min(rows, key=lambda r: r["value"] - r["required"])
    print("MARGIN %s JSON %s rows=%d smallest=%.1fps (%s %s)" % (cell, out, len(rows), w["value"] - w["required"],
                                                              w["corner"], w["condition"]))
    return 0


def cmd_verdict(tsv, txt=None, grid=None):
    """the margin gate on flow/pulse.py's table: every point of the grid (default: the full sign-off grid) is in
    the table with all its rows, and every row passes pulse.row_ok (nothing flagged, margin > 0 ps)"""
    pair = os.path.basename(tsv).rsplit(".", 1)[0].replace("__", "+")
    if not os.path.isfile(tsv):
        print("MARGIN %s FAIL no table %s from flow/pulse.py%s" % (pair, tsv, " (see %s)" % txt if txt else ""))
        return 1
    rows = read_tsv(tsv)
    grid = grid or [(c, t, v) for c in pulse.CORNERS for t in pulse.TEMPS for v in pulse.VDDS]
    per_point = {}
    for r in rows:                             # the table's own ok column is not trusted: judged again here
        r["flags"] = [f for f in r["flags"].split(",") if f]
        r["ok"] = pulse.row_ok(r["flags"], r["margin_ps"])
        per_point.setdefault((r["corner"], r["temp"], r["vdd"]), set()).add((r["cond"], r["edge"]))
    want = set().union(*per_point.values()) if per_point else set()
    missing = ["%s %gC %.2fV" % p for p in grid if per_point.get(p) != want or not want]
    bad = [r for r in rows if not r["ok"]]
    worst = min(rows, key=pulse.rank, default=None)
    why = []
    if missing:
        why.append("%d grid point(s) missing or incomplete (%s)" % (len(missing), ", ".join(missing[:3])))
    if bad:
        why.append("%d row(s) failing" % len(bad))
    w = ("worst %s %gC %.2fV %s %s margin=%.2fps%s" % (worst["corner"], worst["temp"], worst["vdd"], worst["cond"],
                                                    worst["edge"], worst["margin_ps"],
                                                    (" " + ",".join(worst["flags"])) if worst["flags"] else "")) if worst else "no rows"
    print("MARGIN %s %s points=%d rows=%d %s%s" % (pair, "FAIL" if why else "PASS", len(per_point), len(rows), w,
                                                 ("; " + "; ".join(why)) if why else ""))
    if txt and os.path.isfile(txt):
        for l in open(txt).read().splitlines():
            if l.startswith(("PULSE WORST", "PULSE LOWEST-RATIO", "PULSE RANGE", "PULSE ERROR")):
                print("MARGIN_DETAIL %s %s" % (pair, l[len("PULSE "):]))
    return 1 if why else 0


def cmd_damage(kind, src, spec, dst):
    """gen: the devices of L = delay_l (the delayed-clock inverter) set to L 0.15 -- the pulse collapses;
    latch: the devices gated by the latch's clock pins (lib_clock, lib_clock_complement: the selector and the
    pulse-gated lock devices) set to L 2.0 -- capture needs a wider pulse than the generator gives (margin < 0)"""
    sp = measure.read_spec(spec)
    if kind == "gen":
        if "delay_l" not in sp:
            raise SystemExit("margin.py: %s has no delay_l" % spec)
        dl = float(sp["delay_l"])
        hit = lambda t: any(x.startswith("l=") and abs(float(x[2:]) - dl) < 1e-6 for x in t)
        new_l, what = "0.15", "L = delay_l = %g" % dl
    elif kind == "latch":
        gates = {sp.get("lib_clock"), sp.get("lib_clock_complement")} - {None}
        if not gates:
            raise SystemExit("margin.py: %s has no lib_clock" % spec)
        hit = lambda t: len(t) > 5 and t[2] in gates
        new_l, what = "2.0", "gate %s" % "/".join(sorted(gates))
    else:
        raise SystemExit("margin.py: damage kind gen or latch, not %s" % kind)
    n, out = 0, []
    for line in open(src):
        t = line.split()
        if t and t[0][0] in "Xx" and hit(t):
            line = re.sub(r"(?<=\s)l=[0-9.eE+-]+", "l=" + new_l, line)
            n += 1
        out.append(line)
    if n == 0:
        raise SystemExit("margin.py: no device with %s in %s" % (what, src))
    with open(dst, "w") as f:
        f.write("* damaged copy (flow/margin.py damage %s): the %d device(s) of %s set to L = %s\n" % (kind, n, what, new_l))
        f.writelines(out)
    print("MARGIN damage %s %s: %d device(s) of %s -> L %s" % (kind, dst, n, what, new_l))
    return 0


def made_at():
    """the commit of the work tree this run read, `+changes` when it held uncommitted changes to the flow or cells"""
    run = lambda *a: subprocess.run(["git"] + list(a), capture_output=True, text=True).stdout.strip()
    head = run("rev-parse", "--short", "HEAD")
    if not head:
        raise SystemExit("margin.py: sweep-report names the commit it is made at, and git gives none here")
    return head + (" +changes" if run("status", "--porcelain", "--", "crates", "cells", "flow", "tests") else "")


def cmd_sweep_report(out, items):
    L = ["# delay_l sweep of the pulse generators on generated and extracted layouts", "",
         "Made by `make pulse-sweep` at commit `%s` (flow/margin.mk, flow/margin.py sweep-report); do not edit." % made_at(),
         "CI does not make it again (too long) and does not check its figures: reports/unmet.md lists it.  Each row: the",
         "generator built with `--set delay_l=L`, Magic-extracted, LVS-clean against the CDL resolved with that L, then",
         "flow/pulse.py over tt/ss/ff/sf/fs x -40/27/125 C x 1.60/1.80/1.95 V (rated and light load, both CLK edges,",
         "CLK slews 50 ps and the rated slew) with the generator's first margin latch, also extracted.",
         "Model set: %s." % ngdeck.MODEL_SET, ""]
    for it in items:
        gen, txt = it.split("=", 1)
        lines = open(txt).read().splitlines()
        L += ["## %s" % gen, ""]
        setup = [l for l in lines if l.startswith("PULSE setup ")]
        if setup:
            L += ["%s" % setup[0][len("PULSE setup "):], ""]
        L += ["| delay_l (um) | sites | generator run (s) | pulse width range (ps) | smallest margin (ps) | at | lowest ratio | verdict |",
              "|---|---|---|---|---|---|---|---|"]
        labels = []
        for l in lines:
            m = re.match(r"PULSE (dl[0-9.]+) VERDICT", l)
            if m and m.group(1) not in labels:
                labels.append(m.group(1))
        for lab in sorted(labels, key=lambda x: float(x[2:])):
            get = lambda tag: next((l[len("PULSE %s %s " % (lab, tag)):] for l in lines if l.startswith("PULSE %s %s " % (lab, tag))), "")
            v, w, rg = get("VERDICT"), get("WORST"), get("RANGE")
            d = os.path.join(os.path.dirname(txt), lab)
            st = {}
            sp = os.path.join(d, "stats", gen + ".txt")
            if os.path.isfile(sp):
                st = dict(x.strip().split("=", 1) for x in open(sp) if "=" in x)
            wall = ""
            gl = os.path.join(d, "gen.log")
            if os.path.isfile(gl):
                m = re.search(r"wall=([0-9.]+)s", open(gl).read())
                wall = "%.0f" % float(m.group(1)) if m else ""
            mm = re.search(r"min_margin=(-?[0-9.na]+)ps min_ratio=([0-9.na]+)", v)
            at = re.match(r"(\w+ -?[0-9.]+C [0-9.]+V \S+ CLK \w+ edge)", w)
            rr = re.search(r"([0-9]+\.\.[0-9]+) ps", rg)
            L.append("| %s | %s | %s | %s | %s | %s | %s | %s |" % (
                lab[2:], st.get("sites", "-"), wall or "-", rr.group(1) if rr else "-", mm.group(1) if mm else "-",
                at.group(1) if at else "-", mm.group(2) if mm else "-",
                "PASS" if v.startswith("PASS") else ("FAIL " + ",".join(sorted(set(re.findall(r"(runt|no-pulse|not-at-rest|extra-pulse|misses-the-real-pulse|pulse-does-not-end-before-next-edge)", w)))) if v else "not run")))
        L.append("")
        # the pulse width itself, per process corner and temperature, at the rated load
        tables = {}
        for lab in labels:
            t = re.search(r"table=(\S+)", next((l for l in lines if l.startswith("PULSE %s VERDICT " % lab)), ""))
            if t and os.path.isfile(t.group(1)):
                tables[lab] = [r for r in read_tsv(t.group(1)) if r["cond"].startswith("r") and r["pw_ps"] == r["pw_ps"]]
        if tables:
            labs = sorted(tables, key=lambda x: float(x[2:]))
            slews = re.search(r"CLK slew ([0-9/]+) ps", setup[0]) if setup else None
            L += ["P pulse width (ps, 50 %%) at the rated load, min..max over 1.60/1.80/1.95 V, both CLK edges and CLK slews "
                  "%s ps:" % (slews.group(1) if slews else "50 and the rated"), "",
                  "| corner | T (C) | " + " | ".join("delay_l %s" % x[2:] for x in labs) + " |",
                  "|---|---|" + "---|" * len(labs)]
            for p in PROC:
                for temp in (-40.0, 27.0, 125.0):
                    cells = []
                    for x in labs:
                        pw = [r["pw_ps"] for r in tables[x] if r["corner"] == p and r["temp"] == temp]
                        cells.append(span(pw) if pw else "-")
                    L.append("| %s | %g | %s |" % (p, temp, " | ".join(cells)))
            L.append("")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    open(out + ".tmp", "w").write("\n".join(L))
    os.replace(out + ".tmp", out)
    print("MARGIN sweep report %s" % out)
    return 0


def main(a):
    if len(a) >= 3 and a[0] == "sweep-report" and a[1] == "--out":
        return cmd_sweep_report(a[2], a[3:])
    if len(a) >= 4 and a[0] == "json" and a[2] == "--out":
        return cmd_json(a[1], a[3], a[4:])
    if len(a) >= 2 and a[0] == "verdict":
        import argparse
        ap = argparse.ArgumentParser(prog="margin.py verdict")
        ap.add_argument("tsv")
        ap.add_argument("--txt")
        ap.add_argument("--grid", nargs="+", metavar="CORNER:TEMP:VDD")
        v = ap.parse_args(a[1:])
        try:
            grid = [(c, float(t), float(u)) for c, t, u in (x.split(":") for x in v.grid)] if v.grid else None
        except ValueError:
            print("margin.py verdict: --grid wants CORNER:TEMP:VDD, e.g. tt:27:1.80")
            return 2
        return cmd_verdict(v.tsv, v.txt, grid)
    if len(a) == 5 and a[0] == "damage":
        return cmd_damage(a[1], a[2], a[3], a[4])
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
