#!/usr/bin/env python3
"""flow/report_inv.py -- write reports/inv.md: Rebank inverters next to the kit's, from the sign-off simulations.

  python3 flow/report_inv.py [--out build/reports/inv.md] [--corners tt ss] [OURS:KIT ...]
  default pairs: rebank_inv_1:sky130_fd_sc_hd__inv_1 rebank_inv_2:sky130_fd_sc_hd__inv_2

The page is a function of its inputs alone (no date, commit, machine path or wall time), so that CI can hold the
committed reports/inv.md to what this script writes in the same run (`make test`, stage reports).
Reads (`make reports` makes them first):
  build/stats/<ours>.txt                 sites, width_um, area_um2, transistors (rebank)
  build/sim/<cell>/<corner>/result.txt   flow/sim.py results (extracted netlist with parasitic C)
  $PDK_ROOT/.../lef/sky130_fd_sc_hd.lef  the kit cell's SIZE (read at run time, never copied)
  build/ext/<kit>/<kit>.lvs.spice        the kit cell's extracted device count
Fails (exit 1) if a result is missing, did not PASS, or the results disagree on the model file.
Python standard library only.
"""
import argparse, os, re, sys

import pdk

PDK = pdk.root("flow/report_inv.py")          # no $PDK_ROOT: one line, exit 2 (flow/pdk.py)
KIT_LEF = PDK + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
SITE_W, ROW_H = 0.46, 2.72
# (label, result.txt key, unit, digits); the inverter bench has input A and output Y
METRICS = [("delay A->Y, Y falling", "tp_A_Y_fall_ps", "ps", 1),
           ("delay A->Y, Y rising", "tp_A_Y_rise_ps", "ps", 1),
           ("output slew 20-80 %, falling", "slew_Y_fall_ps", "ps", 1),
           ("output slew 20-80 %, rising", "slew_Y_rise_ps", "ps", 1),
           ("input capacitance A", "cin_A_fF", "fF", 2)]


def die(msg):
    sys.exit("report_inv.py: " + msg)


def read_kv(path):
    if not os.path.isfile(path):
        die("missing %s (run `make reports`)" % path)
    kv = {}
    for line in open(path):
        if "=" in line:
            k, v = line.rstrip("\n").split("=", 1)
            kv[k.strip()] = v.strip()
    return kv


def kit_layout(cell):
    text = open(KIT_LEF).read()
    m = re.search(r"^MACRO %s\s*$(.*?)^END %s\s*$" % (re.escape(cell), re.escape(cell)), text, re.M | re.S)
    if not m:
        die("%s not in %s" % (cell, KIT_LEF))
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1)).groups())
    ext = "build/ext/%s/%s.lvs.spice" % (cell, cell)
    if not os.path.isfile(ext):
        die("missing %s" % ext)
    n = sum(1 for l in open(ext) if re.match(r"^[XxMm]", l))
    return {"sites": str(round(w / SITE_W)), "width_um": "%.3f" % w, "area_um2": "%.4f" % (w * h),
            "transistors": str(n)}


def ratio(a, b):
    return "%.2f" % (float(a) / float(b)) if a is not None and b is not None and float(b) != 0 else "-"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/reports/inv.md")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("pairs", nargs="*",
                    default=["rebank_inv_1:sky130_fd_sc_hd__inv_1", "rebank_inv_2:sky130_fd_sc_hd__inv_2"])
    a = ap.parse_args()
    pairs = [p.split(":") for p in a.pairs]
    if any(len(p) != 2 for p in pairs):
        die("pairs are OURS:KIT")

    res = {}
    for pair in pairs:
        for cell in pair:
            for k in a.corners:
                path = "build/sim/%s/%s/result.txt" % (cell, k)
                r = read_kv(path)
                if r.get("status") != "PASS":
                    die("%s: status %s" % (path, r.get("status")))
                res[cell, k] = r
    models = {r["models"] for r in res.values()}
    if len(models) != 1:
        die("results use different model files: %s" % sorted(models))
    model = models.pop()
    cond = {}
    for k in a.corners:
        c = {(r["lib"], r["temp"], r["vdd"]) for (cell, kk), r in res.items() if kk == k}
        if len(c) != 1:
            die("corner %s: results disagree on lib/temp/vdd: %s" % (k, sorted(c)))
        cond[k] = c.pop()
    lay = {}
    for ours, kit in pairs:
        s = read_kv("build/stats/%s.txt" % ours)
        lay[ours] = {x: s.get(x) for x in ("sites", "width_um", "area_um2", "transistors")}
        lay[kit] = kit_layout(kit)

    L = []
    L.append("# Rebank inverters next to the kit's inv_1 and inv_2")
    L.append("")
    L.append("Written by `make reports` (`flow/report_inv.py`) from the sign-off simulations of the %d cells "
             "at %s; do not edit.  `make test` writes it again in every run (stage reports) and fails while the "
             "committed copy differs." % (2 * len(pairs), " and ".join(a.corners)))
    L.append("")
    shown = model.replace(PDK, "$PDK_ROOT", 1) if model.startswith(PDK + "/") else model
    L.append("- Model set: `%s` (the **combined** set), ngspice, `.spiceinit` from "
             "`libs.tech/combined/spinit`." % shown)
    L.append("- Corners: " + "; ".join("`%s` = section %s, %s C, %s V" % (k, *cond[k]) for k in a.corners) + ".")
    L.append("- Netlists: Magic extraction with parasitic capacitance (`build/ext/<cell>/<cell>.pex.spice`), "
             "ours from our GDS, the kit's from the kit GDS in `$PDK_ROOT`, by the same script (`flow/magic_ext.tcl`).")
    L.append("- Bench: `tests/cases/<cell>.sp`, the same for all four cells: A driven 0->1->0 with 50 ps (20-80 %) "
             "slew, 2 ns steps, 5 fF on Y, VNB = VGND, VPB = VPWR (`flow/sim.py`). Delays at 50 %, slews 20-80 %, "
             "Cin = |charge from the A source| / vdd averaged over both edges (includes the Miller charge).")
    L.append("- Ratios are ours / kit: below 1.00 means smaller or faster than the kit.")
    L.append("")
    L.append("## Layout")
    L.append("")
    L.append("| cell | sites | width (um) | area (um2) | transistors | area ratio |")
    L.append("|---|---|---|---|---|---|")
    for ours, kit in pairs:
        for cell in (ours, kit):
            d = lay[cell]
            L.append("| %s | %s | %s | %s | %s | %s |" % (
                cell, d["sites"], d["width_um"], d["area_um2"], d["transistors"],
                ratio(lay[ours]["area_um2"], lay[kit]["area_um2"]) if cell == ours else ""))
    L.append("")
    L.append("Width, area and transistors of our cells come from `build/stats/<cell>.txt` "
             "(written by `rebank build`); the kit's size is its LEF `SIZE`, its transistor count the devices "
             "Magic extracted.")
    for k in a.corners:
        lib, temp, vdd = cond[k]
        L.append("")
        L.append("## %s: %s C, %s V" % (k, temp, vdd))
        L.append("")
        head = "| metric |"
        rule = "|---|"
        for ours, kit in pairs:
            head += " %s | %s | ratio |" % (ours, kit)
            rule += "---|---|---|"
        L.append(head)
        L.append(rule)
        for label, key, unit, dig in METRICS:
            row = "| %s (%s) |" % (label, unit)
            for ours, kit in pairs:
                vo, vk = res[ours, k].get(key), res[kit, k].get(key)
                if vo is None or vk is None:
                    die("%s missing for %s/%s at %s" % (key, ours, kit, k))
                row += " %.*f | %.*f | %s |" % (dig, float(vo), dig, float(vk), ratio(vo, vk))
            L.append(row)
    L.append("")
    L.append("Source: `build/sim/<cell>/<corner>/result.txt` (worst case over the edges of each arc), "
             "from `make reports`.")
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, a.out)
    print("REPORT %s written (%d cells, corners %s)" % (a.out, 2 * len(pairs), " ".join(a.corners)))


if __name__ == "__main__":
    main()
