#!/usr/bin/env python3
"""flow/logic_damage.py -- planted logic faults that LVS must catch, for any cell.

  python3 flow/logic_damage.py CELL [--gds build/gds/CELL.gds] [--cdl cdl/CELL.cdl]
                               [--spec cells/CELL/CELL.spec] [--out build/damage/CELL/logic]

The CDL is one netgen reads as it is (the resolved view cdl/CELL.cdl; flow/lvs.sh refuses a `{name}`).

input_swap  two inputs of the cell swapped in the layout (their pin labels exchanged, flow/damage.py
            -rd only=swap).  The pair must be one that the circuit tells apart: each input pair (in the
            spec's order) is swapped in a copy of the CDL and netgen compares it with the CDL; the first
            pair that does NOT match is used.  A cell with one input, or whose every input pair is
            symmetric (netgen matches every swapped copy), cannot show this fault: `NA` with the reason.
inner_cut   every inner node (a net of the CDL that is no port) cut in the layout in turn, one damaged
            copy each (flow/inner_cut.py -rd at=...): the undamaged layout is extracted and matched to the
            CDL device by device, which names each layout net (Magic's a_X_Y# gives a point on it); every
            copy must fail LVS.  A cell whose CDL has no inner net cannot show this fault: `NA` with the
            reason.  A net that cannot be found or cut in the layout is a failure.
Each damaged layout is extracted (flow/magic_ext.tcl) and compared by flow/lvs.sh, which must FAIL with
a netgen result (not with a tool error).
Prints per fault  CAUGHT <cell> <fault> by lvs: <what>  |  MISSED <cell> <fault> ...  |
                  NA <cell> <fault> <why>;   exit 0 when nothing was MISSED and no step broke.
"""
import argparse, itertools, os, re, shutil, subprocess, sys

FLOW = os.path.dirname(os.path.abspath(__file__))


def run(cmd, env=None):
    e = dict(os.environ)
    e.update(env or {})
    r = subprocess.run(cmd, capture_output=True, text=True, env=e)
    return r.returncode, (r.stdout + r.stderr).strip()


def subckt(path, cell):
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*?)\n(.*?)^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise SystemExit("no .subckt %s in %s" % (cell, path))
    return [p for p in m.group(1).split() if "=" not in p], m.group(2)


def device_nets(body):
    """nets on the device lines (X/M cards): the terminals before the model name."""
    nets = []
    for ln in body.split("\n"):
        t = ln.split()
        if not t or t[0][0].upper() not in "XM":
            continue
        for x in t[1:]:
            if "=" in x or "fet" in x:
                break
            nets.append(x)
    return nets


def read_inputs(spec):
    for raw in open(spec):
        line = raw.split("#", 1)[0].strip()
        if "=" in line:
            k, v = (s.strip() for s in line.split("=", 1))
            if k == "inputs":
                return v.split()
    return []


def extract_lvs(cell, gds, cdl, spec, out):
    """(caught, detail): extract the damaged layout and run LVS; caught = netgen reported a mismatch."""
    os.makedirs(out, exist_ok=True)
    rc, ext = run([FLOW + "/magic.sh", FLOW + "/magic_ext.tcl", out + "/magic_ext.log", "MAGIC_EXT"],
                  {"CELL": cell, "GDS": gds, "REF": cdl, "OUT": out})
    rc, lvs = run([FLOW + "/lvs.sh", cell, "%s/%s.lvs.spice" % (out, cell), cdl, out, spec])
    caught = rc == 1 and lvs.startswith("LVS %s FAIL Final result:" % cell)
    return caught, (lvs if caught else "%s | %s" % (ext, lvs))


def devices(body):
    """[(name, model, w, l, d, g, s, b)] of the X/M device lines of a .subckt body"""
    out = []
    for ln in body.split("\n"):
        t = ln.split()
        if not t or t[0][0].upper() not in "XM" or len(t) < 6:
            continue
        kv = {x.split("=", 1)[0].lower(): x.split("=", 1)[1] for x in t[6:] if "=" in x}
        out.append((t[0], t[5].replace("sky130_fd_pr__", ""), round(float(kv.get("w", 0)), 3),
                    round(float(kv.get("l", 0)), 3), t[1], t[2], t[3], t[4]))
    return out


def map_nets(lay_body, ref_body, ports):
    """{layout net: CDL net} from a device-by-device match of the undamaged extraction to the CDL (ports map
    to themselves; device kind, W and L must agree; source and drain may swap).  None if no match exists."""
    L, R = devices(lay_body), devices(ref_body)
    if len(L) != len(R):
        return None
    fwd, back = {p: p for p in ports}, {p: p for p in ports}
    used = [False] * len(R)

    def bind(pairs):
        new = []
        for a, b in pairs:
            if fwd.get(a, b) != b or back.get(b, a) != a:
                for x, y in new:
                    del fwd[x], back[y]
                return None
            if a not in fwd:
                fwd[a], back[b] = b, a
                new.append((a, b))
        return new

    def rec(i):
        if i == len(L):
            return True
        _, m, w, l, d, g, s_, b = L[i]
        for j, (_, m2, w2, l2, d2, g2, s2, b2) in enumerate(R):
            if used[j] or (m, w, l) != (m2, w2, l2):
                continue
            for dd, ss in ((d2, s2), (s2, d2)):
                new = bind([(g, g2), (b, b2), (d, dd), (s_, ss)])
                if new is None:
                    continue
                used[j] = True
                if rec(i + 1):
                    return True
                used[j] = False
                for x, y in new:
                    del fwd[x], back[y]
        return False
    # most constrained first: devices with more port terminals
    L.sort(key=lambda t: -sum(n in ports for n in t[4:8]))
    return dict(fwd) if rec(0) else None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--cdl")
    ap.add_argument("--spec")
    ap.add_argument("--out")
    a = ap.parse_args()
    c = a.cell
    gds = a.gds or "build/gds/%s.gds" % c
    cdl = a.cdl or "cdl/%s.cdl" % c
    spec = a.spec or "cells/%s/%s.spec" % (c, c)
    out = a.out or "build/damage/%s/logic" % c
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    for f in (gds, cdl, spec):
        if not os.path.isfile(f):
            print("ERROR %s missing %s" % (c, f))
            return 2
    ref = cdl
    ports, body = subckt(ref, c)
    ok = True

    # ---- two inputs swapped ----------------------------------------------------------------------
    ins = read_inputs(spec)
    if len(ins) < 2:
        print("NA %s input_swap the cell has %d input%s (%s in %s): there is no pair to swap"
              % (c, len(ins), "" if len(ins) == 1 else "s", " ".join(ins) or "none", spec))
    else:
        pair, sym = None, []
        for x, y in itertools.combinations(ins, 2):
            swapped = re.sub(r"(?<![\w#])(%s|%s)(?![\w#])" % (re.escape(x), re.escape(y)),
                             lambda m: y if m.group(1) == x else x, body)
            head = open(ref).read().replace("\n+", " ")
            hm = re.search(r"^\.subckt\s+%s\s+[^\n]*\n" % re.escape(c), head, re.M | re.I)
            sw = os.path.join(out, "swap_%s_%s.spice" % (x, y))
            with open(sw, "w") as f:
                f.write("* %s with inputs %s and %s swapped (symmetry probe)\n" % (c, x, y) + hm.group(0) + swapped + ".ends\n")
            rc, msg = run([FLOW + "/lvs.sh", c, sw, ref, os.path.join(out, "sym_%s_%s" % (x, y)), spec])
            if rc == 0:
                sym.append("%s/%s" % (x, y))
                continue
            if not msg.startswith("LVS %s FAIL Final result:" % c):
                print("MISSED %s input_swap: netgen could not compare the swapped CDL: %s" % (c, msg))
                ok = False
                break
            pair = (x, y)
            break
        if ok and pair is None:
            print("NA %s input_swap every input pair is symmetric (netgen matches the CDL with %s swapped)"
                  % (c, ", ".join(sym)))
        elif ok:
            d = os.path.join(out, "swap")
            rc, msg = run(["klayout", "-b", "-r", FLOW + "/damage.py", "-rd", "cell=" + c, "-rd", "gds=" + gds,
                           "-rd", "out=" + d, "-rd", "pins=%s %s" % pair, "-rd", "only=swap"])
            if rc:
                print("MISSED %s input_swap: no damaged copy: %s" % (c, msg))
                ok = False
            else:
                caught, det = extract_lvs(c, d + "/swap.gds", ref, spec, d + "/ext")
                if caught:
                    print("CAUGHT %s input_swap by lvs: %s and %s swapped (%s)" % (c, pair[0], pair[1], det))
                else:
                    print("MISSED %s input_swap by lvs: %s and %s swapped: %s" % (c, pair[0], pair[1], det))
                    ok = False

    # ---- an inner node cut: every inner net of the CDL in turn ------------------------------------
    inner = sorted(set(device_nets(body)) - set(ports))
    if not inner:
        print("NA %s inner_cut the CDL has no inner node: every device net is a port (%s)"
              % (c, " ".join(sorted(set(device_nets(body))))))
    else:
        # which layout net is which CDL net: the undamaged layout extracted and matched device by device;
        # Magic names an unlabelled net a_X_Y# after a point of it (units of 0.005 um)
        caught_all, missed = [], []
        ok_ext, det = extract_lvs(c, gds, ref, spec, os.path.join(out, "orig"))
        lay = os.path.join(out, "orig", c + ".lvs.spice")
        mp = None
        if det.startswith("LVS %s PASS" % c) or os.path.isfile(lay):
            _, lbody = subckt(lay, c)
            mp = map_nets(lbody, body, ports)
        if not mp:
            print("MISSED %s inner_cut: the undamaged layout's nets could not be matched to the CDL (%s)" % (c, det))
            ok = False
        else:
            rev = {v: k for k, v in mp.items()}
            types = {}                       # Magic's layer type of the point that names a node (.ext node lines)
            ef = os.path.join(out, "orig", c + ".ext")
            if os.path.isfile(ef):
                for l in open(ef):
                    t = l.split()
                    if len(t) >= 7 and t[0] == "node":
                        types[t[1].strip('"')] = t[6]
            for net in inner:
                ln = rev.get(net, "")
                m = re.match(r"a_(-?\d+)_(-?\d+)#$", ln)
                if not m:
                    missed.append("%s (layout net %r has no position in its name)" % (net, ln))
                    continue
                at = "%g,%g,%s" % (int(m.group(1)) * 0.005, int(m.group(2)) * 0.005, types.get(ln, ""))
                d = os.path.join(out, "cut_" + net)
                rc, msg = run(["klayout", "-b", "-r", FLOW + "/inner_cut.py", "-rd", "cell=" + c, "-rd", "gds=" + gds,
                               "-rd", "out=" + d, "-rd", "at=" + at])
                if rc:
                    missed.append("%s (%s): %s" % (net, ln, msg))
                    continue
                caught, det = extract_lvs(c, d + "/innercut.gds", ref, spec, d + "/ext")
                what = msg.split(" OK ", 1)[-1].rsplit(" (", 1)[0]
                (caught_all if caught else missed).append("%s: %s%s" % (net, what, "" if caught else " -> " + det))
            if missed:
                print("MISSED %s inner_cut by lvs: %d of %d inner nets: %s" % (c, len(missed), len(inner), "; ".join(missed)))
                ok = False
            else:
                print("CAUGHT %s inner_cut by lvs: each of the %d inner nets (%s) cut in turn, every copy a netgen "
                      "mismatch: %s" % (c, len(inner), " ".join(inner), "; ".join(caught_all)))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
