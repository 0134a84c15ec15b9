#!/usr/bin/env python3
"""flow/liberty.py -- merge characterization results (build/char/<cell>/<corner>.json) into one Liberty.

  python3 flow/liberty.py --corner tt --out build/lib/rebank__tt_027C_1v80.lib CHAR_JSON... [--lef-dir lef]

Deterministic: cells sorted by name, pg_pins and pins in the spec's declared port order (inputs, VGND VNB
VPB VPWR, outputs; flow/port_order.py checks it), other groups in a fixed order, every number rounded to 4
significant digits and printed in fixed notation, no dates, no paths of the machine.  Written to
<out>.tmp, then renamed.  Units: ns, pF, pJ (internal energy), nW (leakage), V, mA.
The model set, the corner and the source of every number are named in the header.

Timing conventions (flow/measure.py measures them):
  delays 50 % -> 50 %, transitions 20 % -> 80 % (slew_*_threshold 20/80, slew_derate 1.0);
  tables: index_1 input transition (ns), index_2 output load (pF), 7 x 7 (the kit's axes; see
  flow/README-char.md for why 7 x 7);
  internal_power: supply energy of the event minus 1/2 C_load Vdd^2 per output transition (the kit's
  convention); input pins: energy of input edges that switch no output; an output arc: beyond its related
  pin's own energy for that edge (measure.tables; a power tool adds the two);
  setup/hold: 3 x 3 (index_1 related pin transition, index_2 constrained pin transition), pass/fail
  with a 10 % delay pushout; min_pulse_width: 3 clock transitions (rise_constraint: high pulse), the
  larger of the widths that capture a 0 and a 1 (measure.constraints: the narrowest seen to pass plus the
  search's resolution).
Cell classes (spec lib_class): combinational -> function + combinational arcs; latch -> latch group,
enable arcs (rising_edge / falling_edge) and D->Q combinational arcs, setup/hold on the closing edge;
flipflop -> ff group, rising_edge/falling_edge arcs (both for lib_clock_edges = both), setup/hold on
each active edge; pulsegen -> non_unate clock -> pulse arcs (cell_rise: pulse start, cell_fall: pulse
end, worst of the two clock edges), min_pulse_width on the clock.
"""
import argparse, json, math, os, re, sys

import pdk

SIG = 4


def num(x):
    """fixed-notation number rounded to SIG significant digits (deterministic text)."""
    if x == 0 or x is None:
        return "0.0"
    v = float("%.*e" % (SIG - 1, x))
    if v == 0:
        return "0.0"
    e = math.floor(math.log10(abs(v)))
    dec = max(1, SIG - 1 - e)
    s = "%.*f" % (dec, v)
    return "0.0" if float(s) == 0 else s


def qlist(xs):
    return '"%s"' % ", ".join(num(x) for x in xs)


class W:
    def __init__(self):
        self.lines, self.ind = [], 0

    def open(self, head):
        self.lines.append("  " * self.ind + head + " {")
        self.ind += 1

    def close(self):
        self.ind -= 1
        self.lines.append("  " * self.ind + "}")

    def attr(self, k, v):
        self.lines.append("  " * self.ind + "%s : %s;" % (k, v))

    def raw(self, s):
        self.lines.append("  " * self.ind + s)

    def table(self, name, template, idx1, idx2, values, scale):
        self.open('%s ("%s")' % (name, template))
        self.raw("index_1(%s);" % qlist([x * 1e9 for x in idx1]))
        if idx2 is not None:
            self.raw("index_2(%s);" % qlist([x * 1e12 for x in idx2]))
            rows = [qlist([v * scale for v in row]) for row in values]
            self.raw("values(" + (", \\\n" + "  " * (self.ind + 1)).join(rows) + ");")
        else:
            self.raw("values(%s);" % qlist([v * scale for v in values]))
        self.close()


def area_of(cell, lef_dirs):
    for d in lef_dirs:
        p = os.path.join(d, cell + ".lef")
        if os.path.isfile(p):
            text = open(p).read()
            m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), text, re.S)
            if m:
                return float(m.group(1)) * float(m.group(2))
    # a kit cell's SIZE is read from the kit (no $PDK_ROOT: one line, exit 2, flow/pdk.py); ours never need it
    kit = cell.startswith("sky130_fd_sc_hd__") and pdk.path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    if kit and os.path.isfile(kit):
        m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), open(kit).read(), re.S)
        if m:
            return float(m.group(1)) * float(m.group(2))
    raise SystemExit("liberty.py: no LEF SIZE for %s in %s" % (cell, " ".join(lef_dirs)))


def gmax(a, b):
    return [[max(x, y) for x, y in zip(r, s)] for r, s in zip(a, b)]


def gavg(a, b):
    return [[(x + y) / 2 for x, y in zip(r, s)] for r, s in zip(a, b)]


def when_str(st):
    return "&".join(("%s" if v else "!%s") % k for k, v in st.items())


def write_cell(w, doc, area):
    t = doc["tables"]
    sp = doc["spec"]["keys"]
    cls = sp["lib_class"]
    cell = doc["cell"]
    vdd = doc["vdd"]
    slews = t["slews"]
    inputs, outputs = sp.get("inputs", "").split(), sp.get("outputs", "").split()
    w.open('cell ("%s")' % cell)
    w.attr("area", num(area))
    w.attr("cell_footprint", '"%s"' % re.sub(r"_\d+$", "", cell))
    if sp.get("lib_dont_use", "false").lower() == "true":
        w.attr("dont_use", "true")
    leak = doc["leakage"]
    w.attr("cell_leakage_power", num(sum(p for _, p in leak) / len(leak) * 1e9))
    for st, p in leak:
        st = dict(st)
        if "Q" in st and sp.get("lib_q"):
            st[sp["lib_q"]] = st.pop("Q")
        w.open("leakage_power ()")
        w.attr("value", num(p * 1e9))
        w.attr("when", '"%s"' % when_str(st))
        w.close()
    clock = sp.get("lib_clock")
    if cls == "flipflop":
        edges = ["rise", "fall"] if sp.get("lib_clock_edges") == "both" else [sp.get("lib_clock_edges", "rise")]
        w.open('ff ("IQ", "IQN")')
        w.attr("clocked_on", '"%s"' % (clock if edges[0] == "rise" else "!" + clock))
        # a double-edge flop cannot be said in an ff group (clocked_on_also means master/slave clocks):
        # the group names the rising edge, the timing arcs and checks cover both edges (STA times both),
        # and lib_dont_use = true keeps synthesis from mapping plain flops onto it
        w.attr("next_state", '"%s"' % sp["lib_data"])
        w.close()
    elif cls == "latch":
        w.open('latch ("IQ", "IQN")')
        w.attr("enable", '"%s"' % (clock if sp.get("lib_clock_active", "high") == "high" else "!" + clock))
        w.attr("data_in", '"%s"' % sp["lib_data"])
        w.close()
    for pg, typ, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                          ("VPWR", "primary_power", "VPB")):
        w.open('pg_pin ("%s")' % pg)
        w.attr("pg_type", '"%s"' % typ)
        if bias:
            w.attr("related_bias_pin", '"%s"' % bias)
        else:
            w.attr("physical_connection", '"device_layer"')
        w.attr("voltage_name", '"%s"' % pg)
        w.close()
    cons = doc.get("constraints")
    arcs = t["arcs"]
    # the spec's declared port order (measure.declared_ports without the supplies), as every view lists pins
    for p in inputs + outputs:
        w.open('pin ("%s")' % p)
        w.attr("direction", '"%s"' % ("input" if p in inputs else "output"))
        w.attr("related_power_pin", '"VPWR"')
        w.attr("related_ground_pin", '"VGND"')
        if p in inputs:
            cap = t["pin_cap"].get(p)
            if not cap:
                raise SystemExit("liberty.py: %s: no capacitance measured for input %s" % (cell, p))
            w.attr("capacitance", num((cap["rise"] + cap["fall"]) / 2 * 1e12))
            w.attr("rise_capacitance", num(cap["rise"] * 1e12))
            w.attr("fall_capacitance", num(cap["fall"] * 1e12))
            w.attr("max_transition", num(max(slews) * 1e9))
            if p == clock or p == sp.get("lib_clock_complement"):
                w.attr("clock", '"true"')
            pe = t["pin_energy"].get(p)
            if pe and all(x is not None for dr in ("rise", "fall") for x in pe.get(dr, [None])):
                w.open("internal_power ()")
                w.table("fall_power", "power_inputs_1", slews, None, pe["fall"], 1e12)
                w.table("rise_power", "power_inputs_1", slews, None, pe["rise"], 1e12)
                w.close()
            if cons:
                write_constraints(w, cls, sp, p, cons)
        else:
            loads = t["loads"][p]
            w.attr("max_capacitance", num(max(loads) * 1e12))
            mine = [a for a in arcs if a["to"] == p]
            mt = 0.0
            for a in mine:
                for k in ("transition", "first_tr", "second_tr"):
                    if k in a:
                        mt = max(mt, max(max(r) for r in a[k]))
            w.attr("max_transition", num(mt * 1e9))
            if cls == "combinational":
                w.attr("function", '"%s"' % sp["lib_function_" + p])
            elif cls in ("latch", "flipflop") and p == sp.get("lib_q"):
                w.attr("function", '"IQ"')
            write_output_arcs(w, cls, sp, p, mine, slews, loads)
        w.close()
    w.close()


def write_output_arcs(w, cls, sp, p, arcs, slews, loads):
    by_from = {}
    for a in arcs:
        by_from.setdefault(a["from"], []).append(a)
    power = []
    for frm in sorted(by_from):
        group = by_from[frm]
        if cls == "pulsegen":
            r = [a for a in group if a["from_dir"] == "rise"]
            f = [a for a in group if a["from_dir"] == "fall"]
            both = r + f
            first = both[0]["first"]
            second = both[0]["second"]
            ftr, str_ = both[0]["first_tr"], both[0]["second_tr"]
            for a in both[1:]:
                first, second = gmax(first, a["first"]), gmax(second, a["second"])
                ftr, str_ = gmax(ftr, a["first_tr"]), gmax(str_, a["second_tr"])
            pulse_high = p == sp.get("lib_pulse")
            rise_d, fall_d = (first, second) if pulse_high else (second, first)
            rise_t, fall_t = (ftr, str_) if pulse_high else (str_, ftr)
            w.open("timing ()")
            w.attr("related_pin", '"%s"' % frm)
            w.attr("timing_sense", "non_unate")
            w.attr("timing_type", "combinational")
            w.table("cell_fall", "del_1_7_7", slews, loads, fall_d, 1e9)
            w.table("cell_rise", "del_1_7_7", slews, loads, rise_d, 1e9)
            w.table("fall_transition", "del_1_7_7", slews, loads, fall_t, 1e9)
            w.table("rise_transition", "del_1_7_7", slews, loads, rise_t, 1e9)
            w.close()
            e = both[0]["energy"]
            for a in both[1:]:
                e = gavg(e, a["energy"])        # one pulse per clock edge: the mean of the two edges
            zero = [[0.0] * len(loads) for _ in slews]
            power.append((frm, e if pulse_high else zero, zero))
            continue
        kinds = sorted({a["kind"] for a in group})
        for kind in kinds:
            ks = [a for a in group if a["kind"] == kind]
            dirs = sorted({a["from_dir"] for a in ks}) if kind == "edge" else [None]
            for fd in dirs:
                sel = [a for a in ks if fd is None or a["from_dir"] == fd]
                rise = [a for a in sel if a["to_dir"] == "rise"]
                fall = [a for a in sel if a["to_dir"] == "fall"]
                w.open("timing ()")
                w.attr("related_pin", '"%s"' % frm)
                if kind == "edge":
                    w.attr("timing_sense", "non_unate")
                    w.attr("timing_type", "rising_edge" if fd == "rise" else "falling_edge")
                else:
                    same = all(a["from_dir"] == a["to_dir"] for a in sel)
                    opp = all(a["from_dir"] != a["to_dir"] for a in sel)
                    w.attr("timing_sense", "positive_unate" if same else "negative_unate" if opp else "non_unate")
                    w.attr("timing_type", "combinational")
                for nm, lst, key in (("cell_fall", fall, "delay"), ("cell_rise", rise, "delay"),
                                     ("fall_transition", fall, "transition"), ("rise_transition", rise, "transition")):
                    if not lst:
                        continue
                    g = lst[0][key]
                    for a in lst[1:]:
                        g = gmax(g, a[key])
                    w.table(nm, "del_1_7_7", slews, loads, g, 1e9)
                w.close()
            # power: per related pin, mean over the arcs that give the same output edge
            rp = [a["energy"] for a in ks if a["to_dir"] == "rise"]
            fp = [a["energy"] for a in ks if a["to_dir"] == "fall"]
            avg = lambda gs: [[sum(g[j][k] for g in gs) / len(gs) for k in range(len(loads))] for j in range(len(slews))]
            power.append((frm, avg(rp) if rp else None, avg(fp) if fp else None))
    for frm, rp, fp in power:
        w.open("internal_power ()")
        w.attr("related_pin", '"%s"' % frm)
        if fp:
            w.table("fall_power", "power_outputs_1", slews, loads, fp, 1e12)
        if rp:
            w.table("rise_power", "power_outputs_1", slews, loads, rp, 1e12)
        w.close()


def widest_pulse(pts, pol, jc):
    """the minimum pulse width of polarity pol at clock slew jc: the largest over the captured values measured
    (a latch or flip-flop: 0 and 1; a pulse generator: its one trial)"""
    return max(pts[k]["value"] for k in ("mpw_%s_%d_0_%d" % (pol, v, jc) for v in (1, 0)) if k in pts)


def write_constraints(w, cls, sp, p, cons):
    slews = cons["slews"]
    n = len(slews)
    pts = cons["points"]
    clock = sp.get("lib_clock")

    def grid(kind, e, v):
        return [[pts["%s_%s_%d_%d_%d" % (kind, e, v, jd, jc)]["value"] for jd in range(n)] for jc in range(n)]
    if p == sp.get("lib_data"):
        if cls == "flipflop":
            edges = ["rise", "fall"] if sp.get("lib_clock_edges") == "both" else [sp.get("lib_clock_edges", "rise")]
        else:
            edges = ["fall" if sp.get("lib_clock_active", "high") == "high" else "rise"]
        for kind in ("hold", "setup"):
            for e in edges:
                w.open("timing ()")
                w.attr("related_pin", '"%s"' % clock)
                w.attr("timing_type", "%s_%s" % (kind, "rising" if e == "rise" else "falling"))
                # setup: the data edge before the clock is the constrained one (rise = D rising, v=1);
                # hold: the data edge after the clock moves away from the captured value (rise: v=0)
                rise_v, fall_v = (1, 0) if kind == "setup" else (0, 1)
                for nm, v in (("fall_constraint", fall_v), ("rise_constraint", rise_v)):
                    w.open('%s ("constraint_3_3")' % nm)
                    w.raw("index_1(%s);" % qlist([x * 1e9 for x in slews]))
                    w.raw("index_2(%s);" % qlist([x * 1e9 for x in slews]))
                    rows = [qlist([x * 1e9 for x in row]) for row in grid(kind, e, v)]
                    w.raw("values(" + (", \\\n" + "  " * (w.ind + 1)).join(rows) + ");")
                    w.close()
                w.close()
    if p == clock:
        pols = sorted({k.split("_")[1] for k in pts if k.startswith("mpw_")})
        if pols:
            w.open("timing ()")
            w.attr("related_pin", '"%s"' % clock)
            w.attr("timing_type", "min_pulse_width")
            for nm, pol in (("fall_constraint", "low"), ("rise_constraint", "high")):
                if pol in pols:
                    w.open('%s ("constraint_3")' % nm)
                    w.raw("index_1(%s);" % qlist([x * 1e9 for x in slews]))
                    w.raw("values(%s);" % qlist([widest_pulse(pts, pol, jc) * 1e9 for jc in range(n)]))
                    w.close()
            w.close()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--lef-dir", action="append", default=None)
    ap.add_argument("--name")
    ap.add_argument("json", nargs="+")
    a = ap.parse_args()
    lef_dirs = a.lef_dir or ["lef"]
    docs = []
    for f in a.json:
        if not os.path.isfile(f):
            raise SystemExit("liberty.py: missing %s (run flow/char.py)" % f)
        d = json.load(open(f))
        if d["corner"] != a.corner:
            raise SystemExit("liberty.py: %s is corner %s, not %s" % (f, d["corner"], a.corner))
        docs.append(d)
    docs.sort(key=lambda d: d["cell"])
    names = [d["cell"] for d in docs]
    if len(set(names)) != len(names):
        raise SystemExit("liberty.py: a cell is given twice")
    d0 = docs[0]
    libname = a.name or "rebank__%s" % d0["liberty_corner"]
    vdd, temp = d0["vdd"], d0["temperature"]
    w = W()
    w.raw("/* %s: Rebank cells characterized with ngspice on Magic-extracted netlists (C parasitics)." % libname)
    w.raw("   Models: %s, section %s, %d C, %.2f V." % (d0["models"], d0["lib_section"], temp, vdd))
    w.raw("   Written by flow/liberty.py from flow/char.py results; do not edit: make lib regenerates it. */")
    w.open('library ("%s")' % libname)
    w.raw('technology ("cmos");')
    w.attr("delay_model", "table_lookup")
    for k, v in (("time_unit", '"1ns"'), ("voltage_unit", '"1V"'), ("current_unit", '"1mA"'),
                 ("leakage_power_unit", '"1nW"'), ("pulling_resistance_unit", '"1kohm"')):
        w.attr(k, v)
    w.raw('capacitive_load_unit (1, "pf");')
    for k in ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
              "output_threshold_pct_rise"):
        w.attr(k, "50.0")
    for k in ("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise"):
        w.attr(k, "20.0")
    for k in ("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"):
        w.attr(k, "80.0")
    w.attr("slew_derate_from_library", "1.0")
    w.attr("nom_process", "1.0")
    w.attr("nom_temperature", num(temp) if temp else "0.0")
    w.attr("nom_voltage", num(vdd))
    w.attr("default_cell_leakage_power", "0.0")
    w.attr("default_input_pin_cap", "0.0")
    w.attr("default_output_pin_cap", "0.0")
    w.attr("default_max_transition", "1.5")
    w.attr("default_operating_conditions", '"%s"' % d0["liberty_corner"])
    w.open('operating_conditions ("%s")' % d0["liberty_corner"])
    w.attr("process", "1.0")
    w.attr("temperature", num(temp) if temp else "0.0")
    w.attr("voltage", num(vdd))
    w.attr("tree_type", '"balanced_tree"')
    w.close()
    for pg, v in (("VGND", 0), ("VNB", 0), ("VPB", vdd), ("VPWR", vdd)):
        w.raw('voltage_map ("%s", %s);' % (pg, num(v)))
    w.open('lu_table_template ("del_1_7_7")')
    w.attr("variable_1", "input_net_transition")
    w.attr("variable_2", "total_output_net_capacitance")
    w.raw('index_1("1, 2, 3, 4, 5, 6, 7");')
    w.raw('index_2("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('power_lut_template ("power_outputs_1")')
    w.attr("variable_1", "input_transition_time")
    w.attr("variable_2", "total_output_net_capacitance")
    w.raw('index_1("1, 2, 3, 4, 5, 6, 7");')
    w.raw('index_2("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('power_lut_template ("power_inputs_1")')
    w.attr("variable_1", "input_transition_time")
    w.raw('index_1("1, 2, 3, 4, 5, 6, 7");')
    w.close()
    w.open('lu_table_template ("constraint_3_3")')
    w.attr("variable_1", "related_pin_transition")
    w.attr("variable_2", "constrained_pin_transition")
    w.raw('index_1("1, 2, 3");')
    w.raw('index_2("1, 2, 3");')
    w.close()
    w.open('lu_table_template ("constraint_3")')
    w.attr("variable_1", "related_pin_transition")
    w.raw('index_1("1, 2, 3");')
    w.close()
    for d in docs:
        if d["vdd"] != vdd or d["temperature"] != temp or d["models"] != d0["models"]:
            raise SystemExit("liberty.py: %s was characterized at another corner or model set" % d["cell"])
        try:
            area = area_of(d["cell"], lef_dirs)
        except SystemExit as e:
            if "lib_area" not in d["spec"]["keys"] or e.code == 2:      # 2: no kit (flow/pdk.py), said already
                raise
            area = float(d["spec"]["keys"]["lib_area"])      # test stand-ins without a LEF view
        write_cell(w, d, area)
    w.close()
    text = "\n".join(w.lines) + "\n"
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    tmp = a.out + ".tmp"
    open(tmp, "w").write(text)
    os.replace(tmp, a.out)
    print("LIBERTY %s OK cells=%d (%s)" % (a.out, len(docs), " ".join(names)))


if __name__ == "__main__":
    main()
