#!/usr/bin/env python3
"""flow/sim.py -- ngspice runner for one cell bench at one or more corners.

  python3 flow/sim.py CELL [CORNER ...] [--bench tests/cases/CELL.sp]
                       [--netlist build/ext/CELL/CELL.pex.spice] [--out build/sim/CELL]
  CORNER: tt (tt 27C 1.80V, default), ss (ss 125C 1.60V), ff (ff -40C 1.95V), ssn40 (ss -40C 1.60V),
          fs, sf (27C 1.80V).  Several corners run in parallel.

Model set: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (named in every result).
Each corner runs `ngspice -b` in OUT/<corner>/ with the .spiceinit of flow/ngdeck.py (the kit's combined spinit, one thread).
The deck is: the model section of the corner (its own .param/.include lines, ngdeck.model_section), .temp, supplies VPWR=vdd / VGND=0 (param vdd), .include NETLIST, the bench,
generated stimuli and .meas lines, .tran, .end.

Bench convention (tests/cases/CELL.sp): a SPICE fragment that instantiates the cell (positional ports,
in the CDL's order) with its load, plus directive comments starting with `*@`:
  *@ INPUTS A B ...           input nets (the bench must not drive them itself when STIMULUS walk is used)
  *@ OUTPUTS Y ...            output nets
  *@ FUNCTION Y = !(A & B)    expected logic of an output; operators ! ~ & | ^ ( ), names = nets
  *@ STIMULUS walk period=2n slew=50p
        The runner drives every input with a PWL source V_<in> that walks an Euler tour of the
        input hypercube: from every input state, every single-input change in both directions is
        applied once (n inputs: n*2^n transitions; inverter: A 0->1->0).  slew is 20%-80%.
  *@ EXPECT <time> <net> <0|1>  extra logic checks for hand-written stimuli (e.g. sequential cells)
  Any other lines (sources, .meas, .ic) are passed through; every .meas must succeed.
Checks (each one a failure if violated): at the end of every walk step inputs must be within 10% of the rail
the walk drives them to and outputs within 10% of the rail the FUNCTION predicts; at each EXPECT its net must be
within 10% of its rail and every input within 10% of either rail (a hand-written stimulus has no other
statement of its levels); every .meas must
produce a value (ngspice only prints "failed" and exits 0); the bench must contain at least one
FUNCTION or EXPECT, or nothing would be checked.
Measured per corner: 50% propagation delay of every input edge that changes an output, output slew
20-80%, input capacitance of every input by charge integration of I(V_<in>) over its edges (C = |Q|/vdd,
averaged over rising and falling edges; includes the Miller charge of the switching output).
Prints one line per corner:
  SIM <cell> <corner> PASS|FAIL tp_<in>_<out>_<rise|fall>=<ps> slew_<out>_<rise|fall>=<ps> cin_<in>=<fF> ...
and writes OUT/<corner>/result.txt (key=value, worst case over all edges of an arc), deck.sp, ngspice.log.
Exit 0 if every corner passed, 1 otherwise.
"""
import argparse, concurrent.futures as cf, os, re, subprocess, sys, time

import ngdeck

CORNERS = {  # name: (lib section, temp C, vdd V)
    "tt": ("tt", 27, 1.80), "ss": ("ss", 125, 1.60), "ff": ("ff", -40, 1.95),
    "ssn40": ("ss", -40, 1.60), "fs": ("fs", 27, 1.80), "sf": ("sf", 27, 1.80)}
LOW, HIGH = 0.1, 0.9          # logic thresholds, fraction of vdd


def si(s):
    """SPICE number with suffix -> float."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", s.strip().lower())
    if not m:
        raise ValueError("bad number %r" % s)
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1}
    return float(m.group(1)) * mult[m.group(2)]


def parse_bench(path):
    b = {"path": path, "inputs": [], "outputs": [], "func": {}, "walk": None, "expect": [], "body": []}
    for line in open(path):
        s = line.strip()
        if s.startswith("*@"):
            t = s[2:].split()
            key = t[0].upper() if t else ""
            if key == "INPUTS":
                b["inputs"] += t[1:]
            elif key == "OUTPUTS":
                b["outputs"] += t[1:]
            elif key == "FUNCTION":
                lhs, rhs = s[2:].split(None, 1)[1].split("=", 1)
                b["func"][lhs.strip()] = rhs.strip()
            elif key == "STIMULUS" and len(t) > 1 and t[1] == "walk":
                kv = dict(x.split("=", 1) for x in t[2:])
                b["walk"] = (si(kv.get("period", "2n")), si(kv.get("slew", "50p")))
            elif key == "EXPECT":
                b["expect"].append((si(t[1]), t[2], int(t[3])))
            else:
                raise SystemExit("sim.py: unknown directive in %s: %s" % (path, s))
        elif not s.lower().startswith(".end") or s.lower().startswith(".ends"):
            b["body"].append(line.rstrip("\n"))
    return b


def evaluate(expr, values):
    py = expr.replace("!", " not ").replace("~", " not ").replace("&", " and ").replace("|", " or ")
    py = py.replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


def euler_walk(n):
    """states visited by an Euler circuit of the directed n-cube, starting at 0 (Hierholzer)."""
    if n == 0:
        return [0]
    unused = {u: [u ^ (1 << i) for i in range(n)] for u in range(1 << n)}
    stack, path = [0], []
    while stack:
        u = stack[-1]
        if unused[u]:
            stack.append(unused[u].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def build_deck(b, corner, netlist):
    lib, temp, vdd = CORNERS[corner]
    L = ["* generated by flow/sim.py: corner %s (%s %dC %.2fV)" % (corner, lib, temp, vdd)]
    try:
        L += ngdeck.model_section(lib)
    except ngdeck.DeckError as e:
        raise SystemExit("sim.py: %s" % e)
    L += [".temp %d" % temp, ".param vdd=%g" % vdd,
         ".include %s" % netlist, "Vpwr VPWR 0 {vdd}", "Vgnd VGND 0 0", "* ---- bench ----"]
    L += b["body"]
    L.append("* ---- generated by flow/sim.py ----")
    samples, arcs, cin = [], [], []          # samples: (name, t, net, expected or None)
    tstop = 0.0
    if b["walk"]:
        period, slew = b["walk"]
        ramp = slew / 0.6                      # 0-100% ramp time for a 20-80% slew
        ins = b["inputs"]
        states = euler_walk(len(ins))
        t0 = period                            # first edge after one settling period
        edges = {i: [] for i in ins}           # per input: list of (t_edge, rising)
        for k in range(1, len(states)):
            diff = states[k] ^ states[k - 1]
            i = ins[diff.bit_length() - 1]
            edges[i].append((t0 + (k - 1) * period, bool(states[k] & diff)))
        tstop = t0 + (len(states) - 1) * period
        for bit, i in enumerate(ins):
            v0 = (states[0] >> bit) & 1
            pts = ["0 %s" % ("{vdd}" if v0 else "0")]
            for te, rising in edges[i]:
                a, z = ("0", "{vdd}") if rising else ("{vdd}", "0")
                pts.append("%.6gn %s %.6gn %s" % (te * 1e9, a, (te + ramp) * 1e9, z))
            L.append("V_%s %s 0 pwl(%s)" % (i, i, " ".join(pts)))
            for k, (te, rising) in enumerate(edges[i]):
                nm = "q_%s_%s%d" % (i, "r" if rising else "f", k)
                L.append(".meas tran %s integ i(V_%s) from=%.6gn to=%.6gn" % (nm, i, (te - 0.1 * period) * 1e9,
                                                                             (te + 0.9 * period) * 1e9))
                cin.append((nm, i))
        # sample every state just before the next edge; delays on every output change
        for k, st in enumerate(states):
            ts = t0 + k * period - 0.05 * period
            vals = {i: (st >> bit) & 1 for bit, i in enumerate(ins)}
            for i in ins:
                samples.append(("s%d_%s" % (k, i), ts, i, vals[i]))
            for o in b["outputs"]:
                exp = evaluate(b["func"][o], vals) if o in b["func"] else None
                samples.append(("s%d_%s" % (k, o), ts, o, exp))
            if k == 0:
                continue
            prev = {i: (states[k - 1] >> bit) & 1 for bit, i in enumerate(ins)}
            diff = states[k] ^ states[k - 1]
            i = ins[diff.bit_length() - 1]
            te = t0 + (k - 1) * period
            for o in b["func"]:
                y0, y1 = evaluate(b["func"][o], prev), evaluate(b["func"][o], vals)
                if y0 == y1:
                    continue
                idir = "rise" if vals[i] else "fall"
                odir = "rise" if y1 else "fall"
                w = "from=%.6gn to=%.6gn" % ((te - 0.01 * period) * 1e9, (te + 0.95 * period) * 1e9)
                tag = "%s_%s_%s%d" % (i, o, odir, k)
                L.append(".meas tran tp_%s trig v(%s) val={vdd/2} td=%.6gn %s=1 targ v(%s) val={vdd/2} td=%.6gn %s=1"
                         % (tag, i, (te - 0.01 * period) * 1e9, idir, o, (te - 0.01 * period) * 1e9, odir))
                lo, hi = ("0.2", "0.8") if odir == "rise" else ("0.8", "0.2")
                L.append(".meas tran sl_%s trig v(%s) val={%s*vdd} td=%.6gn %s=1 targ v(%s) val={%s*vdd} td=%.6gn %s=1"
                         % (tag, o, lo, (te - 0.01 * period) * 1e9, odir, o, hi, (te - 0.01 * period) * 1e9, odir))
                arcs.append((tag, i, o, odir))
    for (t, net, lvl) in b["expect"]:
        samples.append(("e%d_%s" % (len(samples), net), t, net, lvl))
        tstop = max(tstop, t * 1.05)
    for t in sorted(set(t for t, _, _ in b["expect"])):
        for i in b["inputs"]:
            samples.append(("e%d_%s" % (len(samples), i), t, i, RAIL))
    for nm, t, net, _ in samples:
        L.append(".meas tran %s find v(%s) at=%.6gn" % (nm, net, t * 1e9))
    if tstop <= 0:
        raise SystemExit("sim.py: %s has neither STIMULUS walk nor EXPECT: nothing would be checked" % b["path"])
    # the samples of the driven inputs always have a level: only an output's (FUNCTION) or an EXPECT sample checks
    if not any(s[3] not in (None, RAIL) and s[2] not in b["inputs"] for s in samples):
        raise SystemExit("sim.py: %s has no FUNCTION/EXPECT for its outputs: nothing would be checked" % b["path"])
    L.append(".tran 1p %.6gn" % (tstop * 1e9))
    L.append(".end")
    return "\n".join(L) + "\n", samples, arcs, cin


RAIL = "rail"                 # a sample's expectation: either rail (an input at an EXPECT of a hand-written stimulus)


def level(v, vdd):
    """the logic level of a sampled voltage: 1 above HIGH x vdd, 0 below LOW x vdd, None between"""
    return 1 if v > HIGH * vdd else 0 if v < LOW * vdd else None


def level_errors(samples, meas, vdd):
    """(number of samples judged, one error per sample off its expectation: a level, or RAIL for either)"""
    n, errs = 0, []
    for nm, ts, net, exp in samples:
        v = meas.get(nm.lower())
        if v is None or exp is None:
            continue
        n += 1
        got = level(v, vdd)
        if got is None if exp == RAIL else got != exp:
            errs.append("%s=%.3fV at %.3gns, expected %s" % (net, v, ts * 1e9, "a rail" if exp == RAIL else exp))
    return n, errs


def worst_over_edges(arcs, meas):
    """the worst case over all walk edges of an arc, written to result.txt: {tp_<in>_<out>_<rise|fall>: the largest
    delay, slew_<out>_<rise|fall>: the largest output slew (over every input too)}, seconds; arcs as build_deck
    returns them, meas the .meas values by lower-case name (a missing one is skipped: run_corner reports it)"""
    worst = {}
    for tag, i, o, odir in arcs:
        for kind, key in (("tp", "tp_%s_%s_%s" % (i, o, odir)), ("sl", "slew_%s_%s" % (o, odir))):
            v = meas.get(("%s_%s" % (kind, tag)).lower())
            if v is not None:
                worst[key] = max(worst.get(key, -1e99), v)
    return worst


def run_corner(cell, corner, bench, netlist, outdir):
    lib, temp, vdd = CORNERS[corner]
    b = parse_bench(bench)
    deck, samples, arcs, cin = build_deck(b, corner, os.path.abspath(netlist))
    d = os.path.join(outdir, corner)
    os.makedirs(d, exist_ok=True)
    for f in ("result.txt", "ngspice.log"):
        if os.path.exists(os.path.join(d, f)):
            os.remove(os.path.join(d, f))
    ngdeck.write_spiceinit(d)
    open(os.path.join(d, "deck.sp"), "w").write(deck)
    t = time.time()
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    wall = time.time() - t
    log = p.stdout
    open(os.path.join(d, "ngspice.log"), "w").write(log)
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        meas[m.group(1).lower()] = float(m.group(2))
    errs = []
    if p.returncode != 0:
        errs.append("ngspice rc=%d" % p.returncode)
    for m in re.finditer(r"^\s*(\w+)\s.*failed", log, re.M):
        errs.append("meas %s failed" % m.group(1))
    for m in re.finditer(r"^(?:Error|ERROR)\b.*$", log, re.M):
        errs.append(m.group(0)[:80])
    wanted = [l.split()[2].lower() for l in deck.splitlines() if l.lower().startswith(".meas")]
    missing = [w for w in dict.fromkeys(wanted) if w not in meas]
    if missing:
        errs.append("no value for %d .meas (%s)" % (len(missing), ",".join(missing[:3])))
    nlogic, off = level_errors(samples, meas, vdd)
    errs += off
    res = {"cell": cell, "corner": corner, "lib": lib, "temp": temp, "vdd": vdd, "models": ngdeck.models(),
           "netlist": os.path.abspath(netlist), "bench": os.path.abspath(bench), "logic_checks": nlogic,
           "wall_s": "%.2f" % wall}
    worst = worst_over_edges(arcs, meas)
    for k, v in sorted(worst.items()):
        res[k + "_ps"] = "%.2f" % (v * 1e12)
    for i in b["inputs"]:
        qs = [abs(meas[nm.lower()]) for nm, net in cin if net == i and nm.lower() in meas]
        if qs:
            res["cin_%s_fF" % i] = "%.3f" % (sum(qs) / len(qs) / vdd * 1e15)
    res["status"] = "FAIL" if errs else "PASS"
    if errs:
        res["errors"] = "; ".join(errs[:6])
    tmp = os.path.join(d, "result.txt.tmp")
    with open(tmp, "w") as f:
        for k, v in res.items():
            f.write("%s=%s\n" % (k, v))
    os.replace(tmp, os.path.join(d, "result.txt"))
    shown = " ".join("%s=%s" % (k, v) for k, v in res.items() if k.startswith(("tp_", "slew_", "cin_")))
    line = "SIM %s %s %s %s" % (cell, corner, res["status"], shown)
    if errs:
        line += " errors: " + res["errors"]
    return not errs, line


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("corners", nargs="*", default=["tt"])
    ap.add_argument("--bench")
    ap.add_argument("--netlist")
    ap.add_argument("--out")
    a = ap.parse_args()
    ngdeck.models()                  # no $PDK_ROOT: one line, exit 2 (flow/pdk.py), before anything runs
    bench = a.bench or "tests/cases/%s.sp" % a.cell
    netlist = a.netlist or "build/ext/%s/%s.pex.spice" % (a.cell, a.cell)
    out = a.out or "build/sim/%s" % a.cell
    for c in a.corners:
        if c not in CORNERS:
            print("SIM %s %s FAIL unknown corner (known: %s)" % (a.cell, c, " ".join(CORNERS)))
            return 1
    for f in (bench, netlist):
        if not os.path.isfile(f):
            print("SIM %s - FAIL cannot read %s" % (a.cell, f))
            return 1
    ok = True
    with cf.ThreadPoolExecutor(len(a.corners)) as ex:
        for good, line in ex.map(lambda c: run_corner(a.cell, c, bench, netlist, out), a.corners):
            print(line)
            ok &= good
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
