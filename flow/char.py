#!/usr/bin/env python3
"""flow/char.py -- characterize one cell at one corner into build/char/<cell>/<corner>.json.

  python3 flow/char.py CELL CORNER [--spec cells/CELL/CELL.spec] [--netlist build/ext/CELL/CELL.pex.spice ...]
                       [--out build/char/CELL/CORNER.json] [--jobs N]

The cell's behaviour comes from its spec (flow/measure.py lists the keys); nothing here is per cell.
Runs, concurrently (make's jobserver, or --jobs): the NLDM table decks, the leakage deck and, for
sequential cells and pulse generators, the rounds of the constraint sweeps.  Every deck is cached by
content (flow/ngdeck.py), so a rerun with unchanged netlist, spec and flow scripts runs no ngspice.
Then the results are checked (an absurd or non-monotonic table stops here with a message naming the
table) and written as JSON (to .tmp, then renamed).  Progress lines go to stderr; the verdict is one
line on stdout:  CHAR <cell> <corner> OK|FAIL ...
"""
import argparse, hashlib, json, os, sys, threading, time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ngdeck, measure
from ngdeck import DeckError

FORMAT = 1


def check_tables(cell, t, errs):
    """physical sanity: delays and transitions grow with the load, nothing absurd."""
    slews = t["slews"]
    for a in t["arcs"]:
        loads = t["loads"][a["to"]]
        name = "%s->%s %s" % (a["from"], a["to"], a.get("to_dir") or a.get("from_dir"))
        keys = ("delay", "transition") if a["kind"] != "pulse" else ("first", "second", "first_tr", "second_tr")
        for k in keys:
            g = a[k]
            for j, row in enumerate(g):
                for i, x in enumerate(row):
                    lo = -0.5 * slews[j] if k in ("delay", "first") else 0.0
                    if not (lo < x < 20e-9):
                        errs.append("%s %s[%d][%d] = %.4g ns is absurd" % (name, k, j, i, x * 1e9))
                    if k.endswith("tr") or k == "transition":
                        if x <= 0:
                            errs.append("%s %s[%d][%d] = %.4g ns is not positive" % (name, k, j, i, x * 1e9))
                for i in range(1, len(row)):
                    # more load never makes an edge faster: allow 0.5 ps + 0.5 % of numerical noise
                    if row[i] < row[i - 1] - (0.5e-12 + 0.005 * abs(row[i - 1])):
                        errs.append("%s %s not monotonic in load at slew %.4g ns: %.4g ps at %.3g fF, %.4g ps at %.3g fF"
                                    % (name, k, slews[j] * 1e9, row[i - 1] * 1e12, loads[i - 1] * 1e15,
                                       row[i] * 1e12, loads[i] * 1e15))
        for j, row in enumerate(a["energy"]):
            for i, x in enumerate(row):
                if not abs(x) < 50e-12:
                    errs.append("%s energy[%d][%d] = %.4g pJ is absurd" % (name, j, i, x * 1e12))
    for p, d in t["pin_cap"].items():
        for dr, c in d.items():
            if not (0.01e-15 < c < 500e-15):
                errs.append("pin %s %s capacitance %.4g fF is absurd" % (p, dr, c * 1e15))
    if not t["arcs"]:
        errs.append("no timing arc was found")


def check_constraints(cell, cons, errs):
    for key, v in cons["points"].items():
        x = v["value"]
        if not (-20e-9 < x < 20e-9) or (key.startswith("mpw") and x <= 0):
            errs.append("%s = %.4g ns is absurd" % (key, x * 1e9))


def check_leakage(leak, errs):
    for st, p in leak:
        if not (0 <= p < 1e-6):
            errs.append("leakage %.4g nW in state %s is absurd (negative or above 1 uW)" % (p * 1e9, st))


def sha(path):
    return hashlib.sha256(open(path, "rb").read()).hexdigest()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--spec")
    ap.add_argument("--netlist", nargs="+")
    ap.add_argument("--out")
    ap.add_argument("--jobs", type=int)
    a = ap.parse_args()
    cell, corner = a.cell, a.corner
    spec = a.spec or "cells/%s/%s.spec" % (cell, cell)
    nets = a.netlist or ["build/ext/%s/%s.pex.spice" % (cell, cell)]
    out = a.out or "build/char/%s/%s.json" % (cell, corner)
    t0 = time.time()

    def fail(msg):
        print("CHAR %s %s FAIL %s" % (cell, corner, msg))
        return 1

    if corner not in ngdeck.CORNERS:
        return fail("unknown corner (known: %s)" % " ".join(ngdeck.CORNERS))
    for f in [spec] + nets:
        if not os.path.isfile(f):
            hint = " (make -f flow/checks.mk build/check/%s/ext.ok)" % cell if f.endswith(".pex.spice") else ""
            return fail("missing %s%s" % (f, hint))
    if not any(os.access(os.path.join(p, "ngspice"), os.X_OK) for p in os.environ.get("PATH", "").split(":")):
        return fail("ngspice is not on PATH")
    ngdeck.jobserver(a.jobs)
    try:
        c = measure.Cell(cell, spec, nets)
    except DeckError as e:
        return fail(str(e))
    workdir = "build/char/%s/%s" % (cell, corner)
    lock = threading.Lock()
    stats = {"ran": 0, "cached": 0, "sim_s": 0.0}

    def progress(deck, info):
        with lock:
            stats["cached" if info["cached"] else "ran"] += 1
            stats["sim_s"] += 0 if info["cached"] else info["wall_s"]
            print("char %s %s: %-44s %s %5.1fs  (%.0fs)" % (cell, corner, deck.name,
                  "cached" if info["cached"] else "ran   ", info["wall_s"], time.time() - t0),
                  file=sys.stderr, flush=True)

    results, errors = {}, []

    def job(name, f):
        try:
            results[name] = f()
        except DeckError as e:
            errors.append("%s: %s" % (name, e))
        except Exception as e:                           # a bug: say where
            import traceback
            errors.append("%s: %s\n%s" % (name, e, traceback.format_exc()))

    jobs = [("tables", lambda: measure.tables(c, corner, workdir=workdir, progress=progress)),
            ("leakage", lambda: measure.leakage(c, corner, workdir=workdir, progress=progress))]
    if c.cls != "combinational":
        jobs.append(("constraints", lambda: measure.constraints(c, corner, workdir=workdir, progress=progress)))
    ths = [threading.Thread(target=job, args=j) for j in jobs]
    for t in ths:
        t.start()
    for t in ths:
        t.join()
    if errors:
        return fail(errors[0].replace("\n", " | ")[:2000])
    errs = []
    check_tables(c, results["tables"], errs)
    check_leakage(results["leakage"], errs)
    cons = None
    if "constraints" in results:
        cons = {"slews": results["constraints"]["slews"],
                "points": {"%s_%s_%d_%d_%d" % k: v for k, v in sorted(results["constraints"]["points"].items())}}
        check_constraints(c, cons, errs)
    if errs:
        return fail("%d sanity errors: %s" % (len(errs), "; ".join(errs[:5])))
    lib, temp, vdd, libname = ngdeck.CORNERS[corner]
    doc = {
        "format": FORMAT, "cell": cell, "corner": corner, "lib_section": lib, "temperature": temp, "vdd": vdd,
        "liberty_corner": libname, "models": ngdeck.MODEL_SET,
        "netlists": [{"path": os.path.relpath(f), "sha256": sha(f)} for f in nets],
        "spec": {"path": os.path.relpath(spec), "keys": c.spec}, "ports": c.ports,
        "tables": results["tables"], "leakage": [[st, p] for st, p in results["leakage"]],
        "constraints": cons,
    }
    doc["tables"].pop("decks", None)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        json.dump(doc, f, indent=1, sort_keys=True)
    os.replace(tmp, out)
    print("CHAR %s %s OK arcs=%d constraints=%d leakage_states=%d decks_run=%d decks_cached=%d sim=%.1fs wall=%.1fs"
          % (cell, corner, len(doc["tables"]["arcs"]), len(cons["points"]) if cons else 0, len(doc["leakage"]),
             stats["ran"], stats["cached"], stats["sim_s"], time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
