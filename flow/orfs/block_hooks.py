#!/usr/bin/env python3
"""flow/orfs/block_hooks.py LOGDIR NETLIST -- did the block's run source every hook of docs/using-rebank.md?

LOGDIR is an OpenROAD-flow-scripts log folder (logs/sky130hd/<design>/base), NETLIST the run's synthesized
netlist (results/.../1_2_yosys.v).  N is the number of instances of a rebank_* master in NETLIST, G the
generators (rebank_dpgen_*) among them.  The logs must hold, each exactly once, the lines the block's hooks print
(block/rebank_cells.tcl):
    REBANK_HOOK pre_floorplan dont_touch=N cells       REBANK_HOOK pre_pdn dont_touch=0 cells
    REBANK_HOOK post_pdn dont_touch=N cells            REBANK_HOOK pre_cts dont_touch=0 cells
    REBANK_HOOK post_cts dont_touch=N cells unpowered=0
and one `REBANK_PULSE_PLACE <generator> + ...` line (flow/orfs/rebank_pulse_place.tcl, POST_GLOBAL_PLACE_TCL) for
each of the G generators of NETLIST.  Prints `BLOCK_HOOKS PASS|FAIL <why>`; exit 1 on FAIL, 2 when LOGDIR or
NETLIST cannot be read (no verdict without them).
"""
import glob, os, re, sys

INSTANCE = re.compile(r"^\s*(rebank_\w+)\s+(\\\S+|\w+)\s*\(", re.M)
WANT = [("pre_floorplan", "N", None), ("pre_pdn", "0", None), ("post_pdn", "N", None), ("pre_cts", "0", None),
        ("post_cts", "N", "0")]


def main(logdir, netlist):
    logs = sorted(glob.glob(os.path.join(logdir, "*.log")))
    if not logs or not os.path.isfile(netlist):
        print("BLOCK_HOOKS FAIL cannot read %s" % (netlist if logs else "any log in " + logdir))
        return 2
    insts = INSTANCE.findall(open(netlist).read())
    n = len(insts)
    gens = sorted(name for master, name in insts if master.startswith("rebank_dpgen_"))
    if not n:
        print("BLOCK_HOOKS FAIL %s instantiates no rebank_* cell" % netlist)
        return 1
    text = "\n".join(open(l, errors="replace").read() for l in logs)
    why = []
    for hook, dt, unpowered in WANT:
        got = re.findall(r"^REBANK_HOOK %s dont_touch=(\d+) cells(?: unpowered=(\d+))?$" % hook, text, re.M)
        want = (str(n) if dt == "N" else dt, unpowered or "")
        if len(got) != 1:
            why.append("%s: %d REBANK_HOOK lines (one expected)" % (hook, len(got)))
        elif got[0] != want:
            why.append("%s: dont_touch=%s%s, expected %s%s" % (hook, got[0][0], " unpowered=" + got[0][1] if got[0][1] else "",
                                                          want[0], " unpowered=" + want[1] if want[1] else ""))
    placed = sorted(re.findall(r"^REBANK_PULSE_PLACE (\S+) \+ ", text, re.M))
    if placed != gens:
        why.append("REBANK_PULSE_PLACE for %s, the netlist's generators are %s" % (" ".join(placed) or "none", " ".join(gens) or "none"))
    print("BLOCK_HOOKS %s %d Rebank instances, %d generators%s" % ("FAIL" if why else "PASS", n, len(gens),
                                                                 (": " + "; ".join(why)) if why else ", every hook sourced"))
    return 1 if why else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: flow/orfs/block_hooks.py LOGDIR NETLIST")
    sys.exit(main(*sys.argv[1:]))
