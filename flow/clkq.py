#!/usr/bin/env python3
"""flow/clkq.py -- CLK->Q of a double-edge flip-flop against the kit's sky130_fd_sc_hd__dfxtp_1.

  python3 flow/clkq.py NETLIST [--cell rebank_detff_1] [--kit-netlist KIT] [--corner ss] [--limit 1.2]
  python3 flow/clkq.py --measured FIXTURE [--cell C] [--limit 1.2]   the same verdict on given values

Runs flow/sim.py on tests/cases/<cell>.sp with NETLIST and on tests/cases/sky130_fd_sc_hd__dfxtp_1.sp with KIT
(default build/ext/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1.pex.spice, which
`make -f flow/checks.mk build/check/sky130_fd_sc_hd__dfxtp_1/ext.ok` extracts from the kit GDS), both at CORNER
(sim.py's corners; ss = ss 125 C 1.60 V), and compares the slowest CLK->Q arc of each bench (the benches
measure tp_clk_q_<clk edge>_<Q edge>, 5 fF on Q, same stimulus style).  Also prints each CLK pin's
capacitance (charge of the CLK source over one rising edge / supply).
Prints `CLKQ <cell> <corner> PASS|FAIL worst=<ps> (<arc>) kit=<ps> (<arc>) ratio=<r> limit=<l> ...`;
exit 0 on PASS, 1 on FAIL (ratio above the limit, a bench failing, or a missing measurement), 2 on bad input.
"""
import argparse, os, re, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = "sky130_fd_sc_hd__dfxtp_1"
VDD = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "ssn40": 1.60, "fs": 1.80, "sf": 1.80}


def run(cell, netlist, corner, out):
    bench = os.path.join(ROOT, "tests", "cases", cell + ".sp")
    for f, what in ((bench, "bench"), (netlist, "netlist")):
        if not os.path.isfile(f):
            print("CLKQ %s %s FAIL cannot read %s %s" % (cell, corner, what, f))
            sys.exit(2)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "sim.py"), cell, corner, "--bench", bench,
                        "--netlist", netlist, "--out", out], capture_output=True, text=True)
    line = (p.stdout.strip().splitlines() or ["(no output) " + p.stderr.strip()[-200:]])[-1]
    log = os.path.join(out, corner, "ngspice.log")
    meas = {}
    if os.path.isfile(log):
        for m in re.finditer(r"^(tp_clk_q_\w+|q_clk)\s*=\s*([-+0-9.eE]+)", open(log, errors="replace").read(), re.M):
            meas[m.group(1)] = float(m.group(2))
    return p.returncode == 0, line, meas


def read_measured(path):
    """a fixture of measured values instead of the two simulations: lines `CELL NAME VALUE` (SPICE suffixes
    allowed, e.g. 605p), `#` comments; returns {cell: (ok, line, meas)} as run() does"""
    res = {}
    try:
        lines = open(path).readlines()
    except OSError as e:
        print("CLKQ - - FAIL cannot read %s: %s" % (path, e.strerror))
        sys.exit(2)
    for n, raw in enumerate(lines, 1):
        t = raw.split("#", 1)[0].split()
        if not t:
            continue
        if len(t) != 3:
            raise SystemExit("clkq.py: %s:%d: expected 'CELL NAME VALUE'" % (path, n))
        try:
            v = measure.si(t[2])
        except ValueError:
            raise SystemExit("clkq.py: %s:%d: bad number %r" % (path, n, t[2]))
        res.setdefault(t[0], (True, "measured in %s" % path, {}))[2][t[1]] = v
    return res


def verdict(cell, corner, limit, res):
    """the gate: the slowest CLK->Q arc of CELL over the kit's slowest, at most `limit`; (ok, line)"""
    bad = []
    for c in (cell, KIT):
        ok, line, meas = res.get(c, (False, "no result", {}))
        if not ok:
            bad.append("%s bench failed: %s" % (c, line[:160]))
        if not any(k.startswith("tp_clk_q_") for k in meas):
            bad.append("%s: no CLK->Q measurement" % c)
    if bad:
        return False, "CLKQ %s %s FAIL %s" % (cell, corner, "; ".join(bad))
    worst = {c: max((v, k) for k, v in res[c][2].items() if k.startswith("tp_clk_q_")) for c in (cell, KIT)}
    ratio = worst[cell][0] / worst[KIT][0]
    cin = {c: abs(res[c][2].get("q_clk", float("nan"))) / VDD[corner] * 1e15 for c in (cell, KIT)}
    arcs = " ".join("%s=%.0fps" % (k[9:], v * 1e12) for k, v in sorted(res[cell][2].items()) if k.startswith("tp_clk_q_"))
    ok = ratio <= limit
    return ok, ("CLKQ %s %s %s worst=%.0fps (%s) kit=%.0fps (%s) ratio=%.3f limit=%.2f arcs: %s cin_CLK=%.1ffF kit_cin_CLK=%.1ffF"
                % (cell, corner, "PASS" if ok else "FAIL", worst[cell][0] * 1e12, worst[cell][1][9:],
                   worst[KIT][0] * 1e12, worst[KIT][1][9:], ratio, limit, arcs, cin[cell], cin[KIT]))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist", nargs="?")
    ap.add_argument("--cell", default="rebank_detff_1")
    ap.add_argument("--kit-netlist", default=os.path.join(ROOT, "build", "ext", KIT, KIT + ".pex.spice"))
    ap.add_argument("--corner", default="ss", choices=sorted(VDD))
    ap.add_argument("--limit", type=float, default=1.2)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "clkq"))
    ap.add_argument("--measured", help="judge the values of this fixture instead of simulating (tests/cases/gates/clkq/)")
    a = ap.parse_args()
    if a.measured:
        res = read_measured(a.measured)
    elif a.netlist:
        res = {}
        for cell, net in ((a.cell, a.netlist), (KIT, a.kit_netlist)):
            res[cell] = run(cell, os.path.abspath(net), a.corner, os.path.join(a.out, cell))
    else:
        ap.error("give NETLIST (or --measured FIXTURE)")
    ok, line = verdict(a.cell, a.corner, a.limit, res)
    print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
