#!/usr/bin/env python3
"""flow/pulse.py -- pulse margin of the pulse family: pulse width of a pulse generator at its loads minus the
narrowest pulse at which the pulse latch still captures, over process corner x temperature x supply.

  python3 flow/pulse.py --dpgen NETLIST --plat NETLIST [options]          margin verdict (exit 1 if any <= 0)
  python3 flow/pulse.py --sweep LABEL=NETLIST ... --plat NETLIST [options] pulse width / margin per netlist
  python3 flow/pulse.py --sweep-l 0.6,0.8,1.0 --dpgen CDL --plat NETLIST   the same, CDL resolved per delay_l

NETLIST: a netlist holding the cell's .subckt: a schematic CDL whose {params} are resolved (flow/cdl_resolve.py,
or the --sweep-l mode, which resolves CDL with each value and the other parameters from its spec), or an
extracted .pex.spice.  Cells are found by name (--dpgen-cell, --plat-cell; default: the only rebank_dpgen_* /
rebank_plat_* subckt in the file) and instantiated by port name, so any port order works.
  --corners tt,ss,ff,sf,fs  --temps=-40,27,125  --vdds 1.60,1.80,1.95   the grid (default: all of these; a
        smaller grid is reported as PARTIAL, not a sign-off result; write --temps=-40,... with the '=')
  --parasitics auto|est|none   auto (default): a netlist without device junction data (no ad=) is a schematic
        and gets the stated estimate below; an extracted one is used as it is.  est forces it, none disables it.
  --est-scale K   multiply the estimate's wiring capacitors by K (sensitivity: how much extraction may add)
  --spec SPEC   the dpgen spec holding the rating (default: next to the netlist, else cells/C/, else
        docs/pulse-family/C/): load_latches (plat instances on P/PB), load_wire_ff (wire C on P and on PB),
        clk_slew_ps (the slowest CLK 20-80 % slew covered), clk_phase_ps (the shortest CLK half period covered).
  -j N (default: CPUs)  --out DIR (default build/pulse)  --quiet (no progress lines on stderr)

What one grid point measures (ngspice, combined models, .param mc_mm_switch=0; per process corner one
generator deck and one capture deck, every temperature and supply inside each deck's control script so the
models are parsed twice per corner (the section's own lines, ngdeck.model_section); corners run in parallel):
 1. Generator (tests/cases/pulse/dpgen.sp): four copies of the dpgen, clocked together (CLK low, rises, falls
    one clk_phase_ps later): {rated load, light load} x {CLK slew 50 ps, clk_slew_ps}.  Rated load =
    load_latches instances of the plat (real gate load, D low) + load_wire_ff on P and on PB; light load = one
    plat instance and no wire (the detff's own case).  For each copy and CLK edge: P's 50 % pulse width, CLK->P,
    the 20-80 % slews of P and PB and the PB-to-P edge skews.  Flags (each one a failure): no pulse in the
    edge's window; a pulse that does not end before the next edge; a runt (P below 90 % or PB above 10 % of
    the supply); P/PB not at rest before the edge or at the window's end; P above half supply again after
    its fall (extra pulse).
 2. Latch (tests/cases/pulse/latch.sp): one capture harness per (copy, edge), two plat copies fed
    complementary pulses with exactly the slews and skews measured in step 1, D from a drive-1 inverter; one
    must capture a 0 over a stored 1, the other a 1 over a stored 0 (and the wide write pulse before must
    have stored the opposite value).  All harnesses run in the same transients: first at the generator's own
    pulse width, then 3 bisection steps on [0, pulse width] (of [pw, 4 pw] if the real pulse was missed), then once
    more at 1.25 x the result.  The minimum capture pulse is the narrowest width seen to capture (an upper
    bound, within pw/8: the margin is a lower bound); missing the real pulse or failing at 1.25 x is a failure.
 3. Margin = pulse width - minimum capture pulse (ps), ratio = pulse width / minimum capture pulse; the point's
    line shows the worst over copies and edges.
Exit 0 if every margin is positive and nothing was flagged (and every deck ran), 1 otherwise, 2 on bad input
or an interrupted run.  In the sweep modes the exit status is 0 once every netlist was evaluated (failing
values are expected there); read the PULSE SWEEP line.

Schematic parasitic estimate, written into a copy of the netlist: every MOSFET gets junctions ad = as =
0.26 um x W, pd = ps = 2 x (W + 0.26 um) (a contacted diffusion, as Magic extracts the kit's cells), and every net
other than the supplies gets a capacitor to ground of 0.3 fF + 0.2 fF per device terminal on it (gate, drain or
source); a net joining exactly two diffusions and nothing else (an uncontacted stack node) gets 0.05 fF.  Against
the kit's dlxtp_1/dfxtp_1 as Magic extracts them this is about equal or above on most nets
(docs/pulse-family-notes.md).

Results: one line per grid point, then PULSE WORST (smallest margin), PULSE LOWEST-RATIO, PULSE RANGE and
PULSE VERDICT.  Per deck, OUT/<hash>/ holds deck.sp, ngspice.log and result.json, keyed by a content hash of
the deck text (templates and settings included), the netlists and the model file's path/size/time, so a
repeated run costs nothing; the full table goes to OUT/<dpgen>__<plat>[_est<K>][_<label>].tsv.  A deck runs in
<hash>.<pid>.tmp and is renamed only when complete (an incomplete one becomes <hash>.failed and is never reused).
"""
import argparse, concurrent.futures as cf, hashlib, json, os, re, shutil, signal, string, subprocess, sys, threading, time

import ngdeck

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TPL = os.path.join(ROOT, "tests", "cases", "pulse")
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
VDDS = [1.60, 1.80, 1.95]
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB", "0"}
FAST_CLK_SLEW = 50e-12
# generator timing (s): CLK rises at T1, falls at T2 = T1 + the spec's clk_phase_ps, the window ends one
# phase later (set_phase)
T1, T2, T3 = 0.3e-9, 3.3e-9, 6.3e-9
# capture harness timing (s): init write pulse, D change, test pulse start, settle time after the pulse
TI, WI, TD, TP, SETTLE = 0.05e-9, 0.4e-9, 0.5e-9, 0.7e-9, 0.5e-9
# bisection steps: the minimum capture pulse to within pw/8 (a conservative margin: its upper bound); each step is a
# transient of every harness at 9 supply/temperature points, the bulk of the CI time of `make margin-check`
NBISECT = 3
TSTEP = 10e-12                  # transient step (also its largest internal step)
SENT = -1.0                     # sentinel: a .meas that failed leaves this value
running = set()                 # ngspice processes, killed on interrupt
lock = threading.Lock()
INTERRUPTED = threading.Event()


class Bad(Exception):
    """bad input: exit 2 with one line"""


def si(s):
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?[a-z]*", s.strip().lower())
    if not m:
        raise Bad("bad number %r" % s)
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                                "meg": 1e6, None: 1}[m.group(2)]


# ---------------------------------------------------------------- netlists
def read_lines(path):
    """logical lines of a SPICE file ('+' continuations joined)"""
    out = []
    for raw in open(path, errors="replace"):
        s = raw.rstrip("\n")
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:]
        else:
            out.append(s)
    return out


def subckts(path):
    """{name: [ports]} of a netlist file"""
    res = {}
    for l in read_lines(path):
        t = l.split()
        if len(t) >= 2 and t[0].lower() == ".subckt":
            res[t[1]] = [p for p in t[2:] if "=" not in p]
    return res


def find_cell(path, want, prefix, what):
    if not os.path.isfile(path):
        raise Bad("%s netlist %s: no such file" % (what, path))
    subs = subckts(path)
    if want:
        if want not in subs:
            raise Bad("%s netlist %s has no .subckt %s (it has: %s)" % (what, path, want, " ".join(subs) or "none"))
        cell = want
    else:
        cand = [s for s in subs if s.startswith(prefix)]
        if len(cand) != 1:
            raise Bad("%s netlist %s: expected one .subckt %s* (found: %s); name it with --%s-cell"
                      % (what, path, prefix, " ".join(cand) or "none", what))
        cell = cand[0]
    text = open(path, errors="replace").read()
    left = sorted(set(re.findall(r"\{(\w+)\}", text)))
    if left:
        raise Bad("%s netlist %s has unresolved parameters {%s}: resolve it from the spec first "
                  "(python3 flow/cdl_resolve.py CDL SPEC OUT)" % (what, path, ",".join(left)))
    need = {"CLK", "P", "PB"} if what == "dpgen" else {"D", "P", "PB", "Q"}
    miss = sorted((need | {"VGND", "VNB", "VPB", "VPWR"}) - set(subs[cell]))
    if miss:
        raise Bad("%s netlist %s: .subckt %s lacks the port(s) %s" % (what, path, cell, " ".join(miss)))
    return cell, subs[cell]


def is_schematic(path):
    for l in read_lines(path):
        t = l.split()
        if t and t[0][0] in "XxMm" and any(x.lower().startswith("ad=") for x in t):
            return False
    return True


def estimate(path, out, scale=1.0):
    """copy of netlist `path` with the stated schematic parasitic estimate (see the module doc); `scale`
    multiplies the wiring capacitors (a sensitivity knob, --est-scale)"""
    lines, res, sub, nets = read_lines(path), [], None, {}
    for l in lines:
        t = l.split()
        low = t[0].lower() if t else ""
        if low == ".subckt":
            sub, nets, ports = t[1], {}, set(t[2:])
            res.append(l)
            continue
        if low == ".ends" and sub is not None:
            for n, (ng, nd) in sorted(nets.items()):
                if n in SUPPLIES:
                    continue
                c = scale * (0.05 if (ng == 0 and nd == 2 and n not in ports) else 0.3 + 0.2 * (ng + nd))
                res.append("Cest_%s %s 0 %.3gf" % (re.sub(r"\W", "_", n), n, c))
            res.append(l)
            sub = None
            continue
        if sub is not None and t and t[0][0] in "XxMm" and len(t) >= 6:
            kv = {x.split("=")[0].lower(): x.split("=", 1)[1] for x in t[5:] if "=" in x}
            if "w" in kv and "ad" not in kv:
                w = float(kv["w"])
                l += " ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (0.26 * w, 0.26 * w, 2 * (w + 0.26), 2 * (w + 0.26))
            for i, n in enumerate(t[1:4]):
                g, d = nets.get(n, (0, 0))
                nets[n] = (g + 1, d) if i == 1 else (g, d + 1)
        res.append(l)
    tmp = "%s.%d.tmp" % (out, os.getpid())
    open(tmp, "w").write("* %s with the schematic parasitic estimate of flow/pulse.py\n" % path + "\n".join(res) + "\n")
    os.replace(tmp, out)


def instance(line, ports_of):
    """`@X name cell PIN=net ...` -> positional instance in the cell's port order"""
    t = line.split()
    name, cell = t[1], t[2]
    conn = dict(x.split("=", 1) for x in t[3:])
    ports = ports_of[cell]
    extra = set(conn) - set(ports)
    miss = [p for p in ports if p not in conn]
    if extra or miss:
        raise Bad("template instance %s of %s: ports %s unknown, %s unconnected" % (name, cell, sorted(extra), miss))
    return "%s %s %s" % (name, " ".join(conn[p] for p in ports), cell)


def expand(tpl_name, ports_of, **kw):
    text = open(os.path.join(TPL, tpl_name)).read()
    try:
        text = string.Template(text).substitute(**kw)
    except KeyError as e:
        raise Bad("template %s: no value for %s" % (tpl_name, e))
    return "\n".join(instance(l, ports_of) if l.startswith("@X ") else l for l in text.splitlines())


# ---------------------------------------------------------------- spec
def read_spec(path):
    p = {}
    for l in open(path):
        l = l.split("#", 1)[0].strip()
        if "=" in l:
            k, v = (s.strip() for s in l.split("=", 1))
            p[k] = v
    return p


def find_spec(netlist, cell, given):
    cands = [given] if given else [os.path.join(os.path.dirname(netlist), cell + ".spec"),
                                   os.path.join(ROOT, "cells", cell, cell + ".spec"),
                                   os.path.join(ROOT, "docs", "pulse-family", cell, cell + ".spec")]
    for c in cands:
        if c and os.path.isfile(c):
            sp = read_spec(c)
            miss = [k for k in ("load_latches", "load_wire_ff", "clk_slew_ps", "clk_phase_ps") if k not in sp]
            if miss:
                raise Bad("spec %s lacks %s (the dpgen's rating)" % (c, ", ".join(miss)))
            try:
                return (c, int(sp["load_latches"]), float(sp["load_wire_ff"]) * 1e-15, float(sp["clk_slew_ps"]) * 1e-12,
                        float(sp["clk_phase_ps"]) * 1e-12)
            except ValueError as e:
                raise Bad("spec %s: %s" % (c, e))
    raise Bad("no spec for %s (looked for %s); give --spec" % (cell, ", ".join(c for c in cands if c)))


# ---------------------------------------------------------------- deck
def conditions(nlat, cwire, clk_slew):
    return [("r0", nlat, cwire, FAST_CLK_SLEW), ("r1", nlat, cwire, clk_slew),
            ("l0", 1, 0.0, FAST_CLK_SLEW), ("l1", 1, 0.0, clk_slew)]


def g(x):
    return "%.6g" % x


def deck_head(corner, title, dn, pn):
    L = [title] + ngdeck.model_section(corner) + [".param mc_mm_switch=0", ".include %s" % dn]
    if pn != dn:
        L.append(".include %s" % pn)
    return L + ["Vpwr VPWR 0 1.8", "Vgnd VGND 0 0", open(os.path.join(TPL, "common.sp")).read()]


def finish(L, S):
    """append the control script S; every vector it names is created first in the `const` plot, so values
    survive the plot change of each transient and a .meas that fails leaves the sentinel it was given"""
    # each transient leaves a plot behind; ngspice slows down as they pile up (a 12-point deck took 3-4 times
    # as long), so the previous ones go before each new transient (`destroy all` keeps the const plot)
    S = [y for x in S for y in ((["destroy all"] if x.startswith("tran ") else []) + [x])]
    text = "\n".join(S)
    names = sorted(set(re.findall(r"^let (\w+) =", text, re.M)) | set(re.findall(r"^meas tran (\w+)", text, re.M)))
    return "\n".join(L + [".control", "set noaskquit", "setplot const"] + ["let %s = 0" % n for n in names] + S
                     + ["echo DECK_DONE", ".endc", ".end"]) + "\n"


WINDOWS = {1: (T1 - 0.25e-9, T2 - 0.3e-9), 2: (T2 - 0.25e-9, T3 - 0.05e-9)}   # CLK edge -> measuring window


def set_phase(phase):
    """CLK phase (half period) of the generator decks: the pulse must end, and P/PB be back at rest, before the
    next edge (the window of an edge ends 0.3 ns (rise) or 0.05 ns (fall) before the next edge)"""
    global T2, T3, WINDOWS
    T2, T3 = T1 + phase, T1 + 2 * phase
    WINDOWS = {1: (T1 - 0.25e-9, T2 - 0.3e-9), 2: (T2 - 0.25e-9, T3 - 0.05e-9)}


def gen_values(pt, k):
    """the generator's measurements for harness/condition-edge k; None if it gave no pulse in the edge's window
    (a crossing found after the window belongs to the next edge)"""
    ws, we = WINDOWS[int(k[-1])]
    G = {x: pt["gen"].get("%s_%s" % (x, k), SENT) for x in
         ("tc", "tpr", "tpf", "tbf", "tbr", "spr", "spf", "sbf", "sbr", "pmax", "bmin", "p0", "pend", "bend", "pq")}
    ok = all(ws < G[x] < we for x in ("tc", "tpr", "tpf", "tbf", "tbr")) and G["tpf"] > G["tpr"] + 1e-12 \
        and min(G[x] for x in ("spr", "spf", "sbf", "sbr")) > 0
    return G, ok


def gen_deck(corner, temps, vdds, dn, dcell, pn, pcell, ports_of, conds):
    L = deck_head(corner, "* flow/pulse.py generator deck: corner %s, %s (%s), loads %s (%s)" % (corner, dcell, dn, pcell, pn),
                  dn, pn)
    for c, n, cw, slew in conds:
        loads = "\n".join(instance("@X XLD%s_%d %s D=VGND P=P%s PB=PB%s Q=QL%s_%d VGND=VGND VNB=VGND VPB=VPWR VPWR=VPWR"
                                   % (c, i, pcell, c, c, c, i), ports_of) for i in range(n))
        L.append(expand("dpgen.sp", ports_of, c=c, dpgen=dcell, plat=pcell, ramp=g(slew / 0.6), t1=g(T1), t2=g(T2),
                        cwire=g(cw) if cw > 0 else "1e-18", loads=loads, nlat=n))
    S, pid = [], 0
    for t in temps:
        for v in vdds:
            S += gen_point(pid, t, v, conds)
            pid += 1
    return finish(L, S)


def gen_point(pid, temp, vdd, conds):
    S = ["echo POINT %d %g %g" % (pid, temp, vdd), "option temp=%g" % temp, "alter vpwr dc=%g" % vdd,
         "tran %s %s" % (g(TSTEP), g(T3))]
    vh, v2, v8 = vdd / 2, 0.2 * vdd, 0.8 * vdd
    out = []
    for c, *_ in conds:
        for e, (ws, we) in sorted(WINDOWS.items()):
            k = "%s%d" % (c, e)
            cdir = "rise" if e == 1 else "fall"
            ms = [("tc_" + k, "when v(clk%s)=%s %s=1 td=%s" % (c, g(vh), cdir, g(ws))),
                  ("tpr_" + k, "when v(p%s)=%s rise=1 td=%s" % (c, g(vh), g(ws))),
                  ("tpf_" + k, "when v(p%s)=%s fall=1 td=%s" % (c, g(vh), g(ws))),
                  ("tbf_" + k, "when v(pb%s)=%s fall=1 td=%s" % (c, g(vh), g(ws))),
                  ("tbr_" + k, "when v(pb%s)=%s rise=1 td=%s" % (c, g(vh), g(ws))),
                  ("spr_" + k, "trig v(p%s) val=%s rise=1 td=%s targ v(p%s) val=%s rise=1 td=%s" % (c, g(v2), g(ws), c, g(v8), g(ws))),
                  ("spf_" + k, "trig v(p%s) val=%s fall=1 td=%s targ v(p%s) val=%s fall=1 td=%s" % (c, g(v8), g(ws), c, g(v2), g(ws))),
                  ("sbf_" + k, "trig v(pb%s) val=%s fall=1 td=%s targ v(pb%s) val=%s fall=1 td=%s" % (c, g(v8), g(ws), c, g(v2), g(ws))),
                  ("sbr_" + k, "trig v(pb%s) val=%s rise=1 td=%s targ v(pb%s) val=%s rise=1 td=%s" % (c, g(v2), g(ws), c, g(v8), g(ws))),
                  ("pmax_" + k, "max v(p%s) from=%s to=%s" % (c, g(ws), g(we))),
                  ("bmin_" + k, "min v(pb%s) from=%s to=%s" % (c, g(ws), g(we))),
                  ("p0_" + k, "find v(p%s) at=%s" % (c, g(ws))),
                  ("pend_" + k, "find v(p%s) at=%s" % (c, g(we))),
                  ("bend_" + k, "find v(pb%s) at=%s" % (c, g(we)))]
            for nm, m in ms:
                S += ["let %s = %g" % (nm, SENT), "meas tran %s %s" % (nm, m)]
                out.append(nm)
            # quiet after the pulse: from 2 fall slews after P's fall to the window's end P stays below half supply
            S += ["let qa_%s = tpf_%s + 2*spf_%s + 50e-12" % (k, k, k), "let pq_%s = %g" % (k, SENT),
                  "if (tpf_%s > 0) & (spf_%s > 0) & (qa_%s < %s)" % (k, k, k, g(we)),
                  "meas tran pq_%s max v(p%s) from=$&qa_%s to=%s" % (k, c, k, g(we)), "end"]
            out.append("pq_" + k)
    for i in range(0, len(out), 12):
        S.append("echo GEN %d " % pid + " ".join("%s=$&%s" % (n, n) for n in out[i:i + 12]))
    S.append("echo POINT_DONE %d" % pid)
    return S


def shapes(pt, conds):
    """per harness k: the measured pulse (pw, ramps, skews) or None when the generator gave no usable pulse"""
    res = {}
    for c, *_ in conds:
        for e in (1, 2):
            k = "%s%d" % (c, e)
            G, ok = gen_values(pt, k)
            if not ok:
                res[k] = None
            else:
                res[k] = {"pw": G["tpf"] - G["tpr"], "rpu": G["spr"] / 0.6, "rpd": G["spf"] / 0.6, "rbd": G["sbf"] / 0.6,
                          "rbu": G["sbr"] / 0.6, "ks": G["tpr"] - G["tbf"], "ke": G["tpf"] - G["tbr"]}
    return res


def cap_deck(corner, pts, pn, pcell, ports_of, conds):
    L = deck_head(corner, "* flow/pulse.py capture deck: corner %s, latch %s (%s)" % (corner, pcell, pn), pn, pn)
    harn = ["%s%d" % (c, e) for c, *_ in conds for e in (1, 2)]
    for k in harn:
        L.append(expand("latch.sp", ports_of, h=k, plat=pcell, ti=g(TI), wi=g(WI), td=g(TD), tp=g(TP)))
    S = []
    for pid, pt in enumerate(pts):
        S += cap_point(pid, pt["temp"], pt["vdd"], shapes(pt, conds), harn)
    return finish(L, S)


def cap_point(pid, temp, vdd, shp, harn):
    S = ["echo POINT %d %g %g" % (pid, temp, vdd), "option temp=%g" % temp, "alter vpwr dc=%g" % vdd]
    for k in harn:
        s = shp[k] or {"pw": 100e-12, "rpu": 80e-12, "rpd": 80e-12, "rbd": 80e-12, "rbu": 80e-12, "ks": 0, "ke": 0}
        S += ["alter v%s%s dc=%s" % (x, k, g(s[x])) for x in ("rpu", "rpd", "rbd", "rbu", "ks", "ke")]

    def run(widths):                  # one transient at the widths w_<k>; ok_<k> = 1 if both copies captured
        R = []
        for k in harn:
            R += ["let w_%s = %s" % (k, widths(k)), "alter vw%s dc=$&w_%s" % (k, k)]
        R.append("let wmax = 0")
        for k in harn:
            R += ["if w_%s > wmax" % k, "let wmax = w_%s" % k, "end"]
        R += ["let tstop = %s + wmax + %s" % (g(TP), g(SETTLE)), "let tsamp = tstop - 20e-12",
              "tran %s $&tstop" % g(TSTEP)]
        for k in harn:
            for q in ("q0", "q1", "i0", "i1"):
                R.append("let %s_%s = %g" % (q, k, SENT))
            R += ["meas tran i0_%s find v(hq0%s) at=%s" % (k, k, g(TP - 0.1e-9)),
                  "meas tran i1_%s find v(hq1%s) at=%s" % (k, k, g(TP - 0.1e-9)),
                  "meas tran q0_%s find v(hq0%s) at=$&tsamp" % (k, k), "meas tran q1_%s find v(hq1%s) at=$&tsamp" % (k, k),
                  "let ok_%s = 0" % k,
                  "if (i0_%s > %s) & (i1_%s > %s) & (i1_%s < %s) & (q0_%s > %s) & (q0_%s < %s) & (q1_%s > %s)"
                  % (k, g(0.9 * vdd), k, g(SENT + 0.5), k, g(0.1 * vdd), k, g(SENT + 0.5), k, g(0.1 * vdd), k, g(0.9 * vdd)),
                  "let ok_%s = 1" % k, "end"]
        return R
    # 1. the generator's own pulse width
    S += run(lambda k: g(shp[k]["pw"] if shp[k] else 100e-12))
    for k in harn:
        pw = shp[k]["pw"] if shp[k] else 100e-12
        S += ["let okpw_%s = ok_%s" % (k, k),
              "if okpw_%s > 0.5" % k, "let lo_%s = 0" % k, "let hi_%s = %s" % (k, g(pw)),
              "else", "let lo_%s = %s" % (k, g(pw)), "let hi_%s = %s" % (k, g(4 * pw)), "end"]
    # 2. bisection (hi always captured, lo never, except an unverified 4 x pw upper end when the pulse missed)
    for it in range(NBISECT):
        S += run(lambda k: "(lo_%s + hi_%s)/2" % (k, k))
        for k in harn:
            S += ["if ok_%s > 0.5" % k, "let hi_%s = w_%s" % (k, k), "else", "let lo_%s = w_%s" % (k, k), "end"]
    # 3. monotonic spot check above the result
    S += run(lambda k: "1.25*hi_%s" % k)
    for k in harn:
        S.append("echo CAP %d %s cap=$&hi_%s lo=$&lo_%s okpw=$&okpw_%s ok125=$&ok_%s" % (pid, k, k, k, k, k))
    S.append("echo POINT_DONE %d" % pid)
    return S


# ---------------------------------------------------------------- running
def file_hash(h, path):
    with open(path, "rb") as f:
        h.update(hashlib.sha256(f.read()).digest())


def deck_key(deck, files):
    h = hashlib.sha256(deck.encode())
    for f in files:
        file_hash(h, f)
    models = ngdeck.models()
    st = os.stat(models)
    h.update(("%s %d %d" % (models, st.st_size, int(st.st_mtime))).encode())
    return h.hexdigest()[:20]


def run_deck(job, outdir, progress):
    """job: dict(corner, deck, files, npoints, tag). Returns the parsed result (cached by content hash)."""
    key = deck_key(job["deck"], job["files"])
    final = os.path.join(outdir, key)
    res_path = os.path.join(final, "result.json")
    if os.path.isfile(res_path):
        progress(job, job["npoints"], cached=True)
        return json.load(open(res_path))
    if INTERRUPTED.is_set():
        raise KeyboardInterrupt
    tmp = "%s.%d.tmp" % (final, os.getpid())
    shutil.rmtree(tmp, ignore_errors=True)
    os.makedirs(tmp)
    ngdeck.write_spiceinit(tmp)
    open(os.path.join(tmp, "deck.sp"), "w").write(job["deck"])
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.time()
    with lock:
        p = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=tmp, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace", env=env)
        running.add(p)
        if INTERRUPTED.is_set():
            p.kill()
    log = []
    for line in p.stdout:
        log.append(line)
        if line.startswith("POINT_DONE"):
            progress(job, int(line.split()[1]) + 1)
    p.wait()
    with lock:
        running.discard(p)
    if INTERRUPTED.is_set():
        shutil.rmtree(tmp, ignore_errors=True)
        raise KeyboardInterrupt
    text = "".join(log)
    open(os.path.join(tmp, "ngspice.log"), "w").write(text)
    res = parse_log(text, job)
    res["rc"], res["wall_s"], res["key"] = p.returncode, round(time.time() - t0, 1), key
    json.dump(res, open(os.path.join(tmp, "result.json"), "w"), indent=1)
    if res["complete"]:
        shutil.rmtree(final, ignore_errors=True)
        os.replace(tmp, final)
    else:                       # keep the evidence, but never as a cache entry
        bad = final + ".failed"
        shutil.rmtree(bad, ignore_errors=True)
        os.replace(tmp, bad)
        res["dir"] = bad
    return res


def parse_log(text, job):
    pts, errors = {}, []
    for m in re.finditer(r"^(?:Error|ERROR)\b.*$", text, re.M):
        if "measure" not in m.group(0):          # a failed .meas leaves its sentinel, judged later
            errors.append(m.group(0)[:120])
    failed_meas = re.findall(r"^\s*meas\S*\s+tran\s+(\w+).*failed", text, re.M | re.I)
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "POINT" and len(t) == 4:
            pts[int(t[1])] = {"temp": float(t[2]), "vdd": float(t[3]), "gen": {}, "cap": {}}
        elif t[0] in ("GEN", "CAP") and len(t) > 2 and t[1].isdigit() and int(t[1]) in pts:
            try:
                if t[0] == "GEN":
                    pts[int(t[1])]["gen"].update({k: float(v) for k, v in (x.split("=") for x in t[2:])})
                else:
                    pts[int(t[1])]["cap"][t[2]] = {k: float(v) for k, v in (x.split("=") for x in t[3:])}
            except ValueError:
                errors.append("unreadable result line: " + line[:100])
    done = len(re.findall(r"^POINT_DONE", text, re.M))
    return {"corner": job["corner"], "points": [pts[k] for k in sorted(pts)], "errors": errors,
            "failed_meas": sorted(set(failed_meas)), "complete": done == job["npoints"] and "DECK_DONE" in text}


def evaluate(corner, pt, conds):
    """rows of (cond, edge, figures) and the flags of one grid point"""
    rows, vdd = [], pt["vdd"]
    for c, n, cw, slew in conds:
        for e in (1, 2):
            k = "%s%d" % (c, e)
            G, good = gen_values(pt, k)
            C = pt["cap"].get(k, {})
            flags = []
            if not good:
                ws, we = WINDOWS[e]
                flags.append("pulse-does-not-end-before-next-edge" if ws < G["tpr"] < we else "no-pulse")
            else:
                if G["pmax"] < 0.9 * vdd or G["bmin"] > 0.1 * vdd:
                    flags.append("runt(P=%.2fV,PB=%.2fV)" % (G["pmax"], G["bmin"]))
                if G["p0"] > 0.1 * vdd or G["pend"] > 0.1 * vdd or G["bend"] < 0.9 * vdd:
                    flags.append("not-at-rest")
                if G["pq"] == SENT:
                    flags.append("no-rest-before-next-edge")
                elif G["pq"] > 0.5 * vdd:
                    flags.append("extra-pulse")
            pw = G["tpf"] - G["tpr"] if good else float("nan")
            cap = C.get("cap", float("nan")) if good else float("nan")
            if not good:
                pass                                  # no pulse: the capture run used a stand-in shape
            elif not C:
                flags.append("no-capture-result")
            else:
                if C["okpw"] < 0.5:
                    flags.append("misses-the-real-pulse")
                if C["ok125"] < 0.5:
                    flags.append("non-monotonic" if C["okpw"] > 0.5 else "no-capture-up-to-4x")
            margin = pw - cap
            rows.append({"cond": c, "edge": "rise" if e == 1 else "fall", "latches": n, "wire_fF": cw * 1e15,
                         "clk_slew_ps": slew * 1e12, "pw_ps": pw * 1e12, "cap_ps": cap * 1e12,
                         "margin_ps": margin * 1e12, "ratio": pw / cap if cap > 0 else float("nan"),
                         "clk2p_ps": (G["tpr"] - G["tc"]) * 1e12 if good else float("nan"), "slew_p_ps": max(G["spr"], G["spf"]) * 1e12,
                         "slew_pb_ps": max(G["sbr"], G["sbf"]) * 1e12,
                         "skew_ps": "%.0f/%.0f" % ((G["tpr"] - G["tbf"]) * 1e12, (G["tpf"] - G["tbr"]) * 1e12),
                         "flags": flags, "ok": row_ok(flags, margin * 1e12)})
    return rows


def row_ok(flags, margin_ps):
    """the margin gate of one row: nothing flagged and a positive margin (flow/margin.py verdict applies the
    same test to the table)"""
    return not flags and margin_ps > 0


# ---------------------------------------------------------------- driver
def analyse(dnet, pnet, args, label, jobs_out):
    dcell, dports = find_cell(dnet, args.dpgen_cell, "rebank_dpgen", "dpgen")
    pcell, pports = find_cell(pnet, args.plat_cell, "rebank_plat", "plat")
    spec, nlat, cwire, clk_slew, phase = find_spec(dnet, dcell, args.spec)
    if getattr(args, "phase", None) not in (None, phase):
        raise Bad("%s: clk_phase_ps differs from the other netlists' spec (one run needs one phase)" % spec)
    args.phase = phase
    set_phase(phase)
    conds = conditions(nlat, cwire, clk_slew)
    os.makedirs(os.path.join(args.out, "net"), exist_ok=True)
    used = {}
    for what, net in (("dpgen", dnet), ("plat", pnet)):
        mode = args.parasitics
        if mode == "auto":
            mode = "est" if is_schematic(net) else "none"
        if mode == "est":
            h = hashlib.sha256(open(net, "rb").read() + repr(args.est_scale).encode()).hexdigest()[:16]
            est = os.path.abspath(os.path.join(args.out, "net", "%s.est.spice" % h))
            if not os.path.isfile(est):
                estimate(net, est, args.est_scale)
            used[what] = (est, "schematic+estimate" + (" x%g" % args.est_scale if args.est_scale != 1 else ""))
        else:
            used[what] = (os.path.abspath(net), "as given (%s)" % ("schematic, no parasitics" if is_schematic(net) else "extracted"))
    dn, pn = used["dpgen"][0], used["plat"][0]
    ports_of = {dcell: dports, pcell: pports}
    n = len(args.temps) * len(args.vdds)
    for corner in args.corners:
        jobs_out.append({"label": label, "corner": corner, "npoints": n, "tag": "%s %s" % (label or dcell, corner),
                         "gen": gen_deck(corner, args.temps, args.vdds, dn, dcell, pn, pcell, ports_of, conds),
                         "gen_files": sorted({dn, pn}), "pn": pn, "pcell": pcell, "ports_of": ports_of, "conds": conds})
    return {"dcell": dcell, "pcell": pcell, "spec": spec, "conds": conds, "nlat": nlat, "cwire": cwire,
            "clk_slew": clk_slew, "phase": phase, "used": used}


def pipeline(job, outdir, progress):
    """generator deck, then the capture deck built from its pulses; returns the merged points"""
    gen = run_deck({"corner": job["corner"], "deck": job["gen"], "files": job["gen_files"], "npoints": job["npoints"],
                    "tag": job["tag"], "stage": 0}, outdir, progress)
    if not gen["complete"] or len(gen["points"]) != job["npoints"]:
        return {"complete": False, "errors": gen["errors"] or ["generator deck incomplete"], "rc": gen.get("rc"),
                "dir": gen.get("dir", ""), "points": []}
    deck = cap_deck(job["corner"], gen["points"], job["pn"], job["pcell"], job["ports_of"], job["conds"])
    cap = run_deck({"corner": job["corner"], "deck": deck, "files": [job["pn"]], "npoints": job["npoints"],
                    "tag": job["tag"], "stage": 1}, outdir, progress)
    pts = []
    for gp, cp in zip(gen["points"], cap["points"]):
        pts.append({"temp": gp["temp"], "vdd": gp["vdd"], "gen": gp["gen"], "cap": cp["cap"]})
    return {"complete": cap["complete"], "errors": gen["errors"] + cap["errors"], "rc": cap.get("rc"),
            "dir": cap.get("dir", ""), "points": pts}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dpgen")
    ap.add_argument("--plat")
    ap.add_argument("--dpgen-cell")
    ap.add_argument("--plat-cell")
    ap.add_argument("--sweep", nargs="+", metavar="LABEL=NETLIST")
    ap.add_argument("--sweep-l", metavar="L1,L2,...")
    ap.add_argument("--spec")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--temps", default=",".join(str(t) for t in TEMPS))
    ap.add_argument("--vdds", default=",".join("%.2f" % v for v in VDDS))
    ap.add_argument("--parasitics", choices=("auto", "est", "none"), default="auto")
    ap.add_argument("--est-scale", type=float, default=1.0)
    ap.add_argument("--tstep", type=float, default=globals()["TSTEP"] * 1e12, help=argparse.SUPPRESS)
    ap.add_argument("--nbisect", type=int, default=globals()["NBISECT"], help=argparse.SUPPRESS)
    ap.add_argument("-j", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "pulse"))
    ap.add_argument("--quiet", action="store_true")
    a = ap.parse_args()
    globals().update(TSTEP=a.tstep * 1e-12, NBISECT=a.nbisect)
    try:
        a.corners = [c for c in a.corners.split(",") if c]
        bad = [c for c in a.corners if c not in CORNERS]
        if bad:
            raise Bad("unknown corner %s (known: %s)" % (",".join(bad), " ".join(CORNERS)))
        a.temps = [float(t) for t in a.temps.split(",")]
        a.vdds = [float(v) for v in a.vdds.split(",")]
        full = set(a.corners) >= set(CORNERS) and set(a.temps) >= set(TEMPS) and set(a.vdds) >= set(VDDS)
        if not a.plat:
            raise Bad("--plat NETLIST is required")
        if shutil.which("ngspice") is None:
            raise Bad("ngspice is not on PATH")
        for f in (ngdeck.models(), ngdeck.spinit()):      # no $PDK_ROOT: one line, exit 2 (flow/pdk.py)
            if not os.path.isfile(f):
                raise Bad("model file %s missing (is PDK_ROOT set?)" % f)
        for f in ("common.sp", "dpgen.sp", "latch.sp"):
            if not os.path.isfile(os.path.join(TPL, f)):
                raise Bad("template %s missing" % os.path.join(TPL, f))
        a.out = os.path.abspath(a.out)
        os.makedirs(a.out, exist_ok=True)
        runs = []                                    # (label, netlist)
        if a.sweep_l:
            if not a.dpgen:
                raise Bad("--sweep-l needs --dpgen CDL (with l={delay_l})")
            runs = sweep_netlists(a)
        elif a.sweep:
            for s in a.sweep:
                if "=" not in s:
                    raise Bad("--sweep wants LABEL=NETLIST, got %r" % s)
                runs.append(tuple(s.split("=", 1)))
        elif a.dpgen:
            runs = [("", a.dpgen)]
        else:
            raise Bad("give --dpgen NETLIST (or --sweep / --sweep-l)")
        for c in a.corners:                    # the model sections, read here: a bad one is one line, not a worker's trace
            try:
                ngdeck.model_section(c)
            except ngdeck.DeckError as e:
                raise Bad(str(e))
        jobs, infos = [], {}
        for label, net in runs:
            infos[label] = analyse(net, a.plat, a, label, jobs)
    except Bad as e:
        print("PULSE ERROR %s" % e)
        return 2
    info0 = next(iter(infos.values()))
    print("PULSE setup dpgen=%s plat=%s rated load=%d x %s + %.1f fF, CLK slew 50/%.0f ps, CLK phase %.0f ps; "
          "parasitics: dpgen %s, plat %s"
          % (info0["dcell"], info0["pcell"], info0["nlat"], info0["pcell"], info0["cwire"] * 1e15,
             info0["clk_slew"] * 1e12, info0["phase"] * 1e12, info0["used"]["dpgen"][1], info0["used"]["plat"][1]))
    print("PULSE grid corners=%s temps=%s vdds=%s (%d points per netlist, %d decks, -j %d)%s"
          % (",".join(a.corners), ",".join("%g" % t for t in a.temps), ",".join("%.2f" % v for v in a.vdds),
             len(a.corners) * len(a.temps) * len(a.vdds), len(jobs), a.j, "" if full else " PARTIAL GRID"))
    sys.stdout.flush()
    total = sum(2 * j["npoints"] for j in jobs)
    done, t0 = {}, time.time()

    def progress(job, n, cached=False):
        with lock:
            done[(job["tag"], job["stage"])] = n
            s = sum(done.values())
        if not a.quiet:
            print("PULSE progress %d/%d point-runs (%s %s%s, %.0f s)" % (s, total, job["tag"], ("generator", "capture")[job["stage"]],
                                                                   " cached" if cached else "",
                                                               time.time() - t0), file=sys.stderr, flush=True)

    def stop(signum, frame):
        raise KeyboardInterrupt
    signal.signal(signal.SIGTERM, stop)
    results = []
    ex = cf.ThreadPoolExecutor(max(1, min(a.j, len(jobs))))
    try:
        futs = [ex.submit(pipeline, j, a.out, progress) for j in jobs]
        results = [f.result() for f in futs]
        ex.shutdown()
    except KeyboardInterrupt:
        INTERRUPTED.set()                      # workers stop starting decks and delete their .tmp folders
        with lock:
            for p in running:
                p.kill()
        ex.shutdown(wait=True, cancel_futures=True)
        print("PULSE ERROR interrupted: unfinished decks were removed, nothing was cached from them")
        return 2
    return report(a, jobs, results, infos, full)


def sweep_netlists(a):
    cdl = a.dpgen
    if not os.path.isfile(cdl):
        raise Bad("dpgen CDL %s: no such file" % cdl)
    cell = a.dpgen_cell or next((s for s in subckts(cdl) if s.startswith("rebank_dpgen")), None)
    if not cell:
        raise Bad("%s has no .subckt rebank_dpgen*" % cdl)
    spec = a.spec or os.path.join(os.path.dirname(cdl), cell + ".spec")
    if not os.path.isfile(spec):
        raise Bad("no spec %s for the other parameters (give --spec)" % spec)
    params = read_spec(spec)
    text = open(cdl).read()
    if "{delay_l}" not in text:
        raise Bad("%s has no {delay_l} to sweep" % cdl)
    out = []
    d = os.path.join(a.out, "sweep")
    os.makedirs(d, exist_ok=True)
    for v in a.sweep_l.split(","):
        p = dict(params, delay_l=v.strip())
        miss = sorted({m for m in re.findall(r"\{(\w+)\}", text) if m not in p})
        if miss:
            raise Bad("no value in %s for %s" % (spec, ", ".join(miss)))
        path = os.path.join(d, "%s_l%s.cdl" % (cell, v.strip()))
        tmp = path + ".tmp"
        open(tmp, "w").write(re.sub(r"\{(\w+)\}", lambda m: p[m.group(1)], text))
        os.replace(tmp, path)
        shutil.copy(spec, os.path.join(d, cell + ".spec"))
        out.append(("delay_l=" + v.strip(), path))
    return out


def rank(r):
    """sort key: failing rows first, then by margin (a margin that could not be computed counts as -inf)"""
    m = r["margin_ps"]
    return (r["ok"], m if m == m else -1e99)


def measured(rows, key, edge):
    """`key` of the rows of one CLK edge that had a pulse (a figure that could not be computed, NaN, is left out)"""
    return [r[key] for r in rows if r["edge"] == edge and r[key] == r[key] and "no-pulse" not in r["flags"]]


def point_line(label, corner, pt, rows):
    """the PULSE line of one grid point: per CLK edge the narrowest pulse and the widest capture pulse (ps, '-'
    when no copy gave a pulse), the worst row's margin and ratio, and the flags of the failing rows"""
    w = min(rows, key=rank)
    narrowest = {e: min(measured(rows, "pw_ps", e), default=None) for e in ("rise", "fall")}
    widest_cap = {e: max(measured(rows, "cap_ps", e), default=None) for e in ("rise", "fall")}
    ps = lambda v: "-" if v is None else "%.0f" % v
    bad = [r for r in rows if not r["ok"]]
    return ("PULSE %s%-2s %4gC %.2fV pw=%s/%s cap=%s/%s margin=%.0fps ratio=%.2f worst=%s/%s%s"
            % ((label + " ") if label else "", corner, pt["temp"], pt["vdd"], ps(narrowest["rise"]), ps(narrowest["fall"]),
               ps(widest_cap["rise"]), ps(widest_cap["fall"]), w["margin_ps"], w["ratio"], w["cond"], w["edge"],
               (" FAIL " + ",".join(sorted({f for r in bad for f in r["flags"]} or {"margin<=0"}))) if bad else ""))


def report(a, jobs, results, infos, full):
    rc, sweep_rows = 0, []
    for label, info in infos.items():
        rows_all, worst, problems = [], None, []
        for job, res in zip(jobs, results):
            if job["label"] != label:
                continue
            if not res["complete"] or res["errors"] or (res.get("rc") or 0) != 0:
                problems.append("%s: deck incomplete (rc=%s, %s) see %s" % (job["corner"], res.get("rc"),
                                "; ".join(res["errors"][:2]) or "no error line", res.get("dir", "")))
            for pt in res["points"]:
                rows = evaluate(job["corner"], pt, info["conds"])
                print(point_line(label, job["corner"], pt, rows))
                for r in rows:
                    r.update(corner=job["corner"], temp=pt["temp"], vdd=pt["vdd"])
                    rows_all.append(r)
                    if worst is None or rank(r) < rank(worst):
                        worst = r
        tsv = os.path.join(a.out, "%s__%s%s%s.tsv" % (info["dcell"], info["pcell"],
                                                      ("_est%g" % a.est_scale) if a.est_scale != 1 else "",
                                                      ("_" + re.sub(r"\W", "_", label)) if label else ""))
        keys = ["corner", "temp", "vdd", "cond", "edge", "latches", "wire_fF", "clk_slew_ps", "pw_ps", "cap_ps",
                "margin_ps", "ratio", "clk2p_ps", "slew_p_ps", "slew_pb_ps", "skew_ps", "ok", "flags"]
        with open("%s.%d.tmp" % (tsv, os.getpid()), "w") as f:
            f.write("\t".join(keys) + "\n")
            for r in rows_all:
                f.write("\t".join(("%.2f" % r[k]) if isinstance(r[k], float) else
                                  (",".join(r[k]) if isinstance(r[k], list) else str(r[k])) for k in keys) + "\n")
        os.replace("%s.%d.tmp" % (tsv, os.getpid()), tsv)
        nbad = sum(1 for r in rows_all if not r["ok"])
        ok = not problems and nbad == 0 and rows_all
        pre = ("PULSE %s " % label) if label else "PULSE "
        for p in problems:
            print(pre + "ERROR " + p)
        if worst:
            lowest = min((r for r in rows_all if r["ratio"] == r["ratio"]), key=lambda r: r["ratio"], default=None)
            for tag, r in (("WORST", worst), ("LOWEST-RATIO", lowest)):
                if r is None or (tag != "WORST" and r is worst):
                    continue
                print(pre + "%s %s %gC %.2fV %s-load CLK %s edge (CLK slew %.0f ps): pw=%.0fps cap=%.0fps margin=%.0fps "
                      "ratio=%.2f%s" % (tag, r["corner"], r["temp"], r["vdd"], "rated" if r["cond"][0] == "r" else "light",
                                        r["edge"], r["clk_slew_ps"], r["pw_ps"], r["cap_ps"], r["margin_ps"],
                                        r["ratio"], (" " + ",".join(r["flags"])) if r["flags"] else ""))
            pws = [r["pw_ps"] for r in rows_all if r["pw_ps"] == r["pw_ps"] and not r["flags"]]
            if pws:
                print(pre + "RANGE pulse width %.0f..%.0f ps over the grid" % (min(pws), max(pws)))
        min_ratio = min((r["ratio"] for r in rows_all if r["ratio"] == r["ratio"]), default=float("nan"))
        print(pre + "VERDICT %s points=%d rows=%d failing=%d min_margin=%.0fps min_ratio=%.2f%s table=%s"
              % ("PASS" if ok else "FAIL", len(rows_all) // 8 if rows_all else 0, len(rows_all), nbad,
                 worst["margin_ps"] if worst else float("nan"), min_ratio,
                 "" if full else " (partial grid: not a sign-off result)", os.path.relpath(tsv, ROOT)))
        if not ok:
            rc = 1
        sweep_rows.append((label, ok, worst, min_ratio))
    if len(infos) > 1:
        print("PULSE SWEEP " + "; ".join("%s %s min_margin=%.0fps min_ratio=%.2f" % (l, "PASS" if ok else "FAIL",
                                                                                 w["margin_ps"] if w else float("nan"), mr)
                                         for l, ok, w, mr in sweep_rows))
        return 0 if all(r[2] for r in sweep_rows) else 2      # a sweep reports; failing values are expected
    return rc


if __name__ == "__main__":
    sys.exit(main())
