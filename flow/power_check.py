#!/usr/bin/env python3
"""flow/power_check.py -- the Liberty's power, read as a power tool reads it, against the circuit.

  python3 flow/power_check.py LIB --corner K --cells C... [--spec-dir cells] [--out DIR] [--sims FILE | --figures FILE]

For every cell whose Liberty gives an input pin an energy of its own (an internal_power group without a related
pin: a clock or data pin of a flip-flop or latch), OpenSTA (`sta`) reads LIB and reports the internal power of one
instance under three activities, and measure.activity_energy simulates the same activities on the extracted
netlist (build/ext/C/C.pex.spice): a clock of PERIOD with D idle, with D and Q changing at every active clock
edge, and with a fixed pseudo-random D; input edges of SLEW (20-80 %), LOAD on every output (the conditions of
the case c-detff-power).  Per clock period, OpenSTA's internal plus leakage power times the period must be within
the Liberty's power tolerance (lib_check.TOLERANCE: 10 % of the simulated figure, at least 1 fJ, as internal
energy crosses zero) of the energy the cell's supply delivered minus 1/2 LOAD vdd^2 per output transition (the
Liberty's convention: the load's own energy is switching power, not the cell's), in every activity.  The activities given
to OpenSTA are the simulation's own counts (D and Q changes per clock period).

Prints `LIBCHECK power <cell> PASS|FAIL <activity> sta=<fJ> sim=<fJ> (<+-x %>) ...` per cell, or `LIBCHECK power
<cell> NA <why>` for a cell with no input-pin energy (no energy a tool could add twice); writes OUT/<cell>.power.json
(the figures); exit 1 if any cell FAILs.  --figures FILE judges the figures of FILE (lines `<activity> <sta fJ>
<sim fJ>`, `#` comments; the gate's fixtures, tests/cases/gates/power/) instead of running anything; --sims FILE
takes the circuit's figures from an earlier run's OUT/<cell>.power.json (`{cell}` in FILE: each cell's name) and
runs OpenSTA only (a damaged copy of the Liberty, tests/power_damage.py).
"""
import argparse, json, os, re, shutil, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_check, ngdeck

PERIOD, SLEW, LOAD = 6e-9, 0.0531329e-9, 5e-15    # s; a slew of the kit's axis; F on each output
REL, FLOOR = lib_check.TOLERANCE["power"]          # the Liberty's power tolerance: 10 % of |sim|, at least 1 fJ
ACTIVITIES = ("idle", "toggle", "random")


def verdict(cell, corner, figures, activities=ACTIVITIES):
    """(ok, line): figures {activity: (sta J, sim J) per clock period}, every one of `activities` present and
    within REL of |sim| or FLOOR, whichever is larger"""
    parts, bad = [], []
    for act in activities:
        if act not in figures:
            bad.append(act)
            parts.append("%s missing" % act)
            continue
        sta, sim = figures[act]
        err = (sta - sim) / abs(sim) if sim else float("inf")
        off = not abs(sta - sim) <= max(REL * abs(sim), FLOOR)
        if off:
            bad.append(act)
        parts.append("%s sta=%.2ffJ sim=%.2ffJ (%+.2ffJ, %+.1f%%)%s" % (act, sta * 1e15, sim * 1e15, (sta - sim) * 1e15,
                                                                    err * 100, "!" if off else ""))
    return not bad, "LIBCHECK power %s %s %s per clock period, tolerance %g%% or %g fJ%s" % (
        cell, "FAIL" if bad else "PASS", " ".join(parts), REL * 100, FLOOR * 1e15, (": off in " + ", ".join(bad)) if bad else "")


def own_energy_pins(cellg):
    """the input pins that have an internal_power group without a related pin"""
    return sorted(p.args[0] for p in cellg.find("pin") if p.attrs.get("direction", "").strip('"') == "input"
                  and any("related_pin" not in g.attrs for g in p.find("internal_power")))


# a row of OpenSTA's report_power -instances for instance u: internal, switching, leakage, total (W), u
REPORT_ROW = re.compile(r"^\s*([-0-9.e+]+)\s+[-0-9.e+]+\s+([-0-9.e+]+)\s+[-0-9.e+]+\s+u\s*$", re.M)


def instance_power(text):
    """[internal + leakage power (W)] of instance u, one per report_power row of it in OpenSTA's output `text`"""
    return [float(i) + float(l) for i, l in REPORT_ROW.findall(text)]


def sta_energy(lib_path, cellg, cell, acts, period, workdir):
    """OpenSTA's internal + leakage energy per clock period of one instance, for each activity in acts
    ({activity: toggles per clock period of D and Q})"""
    c = cellg.args[0]
    pins = [p.args[0] for p in cellg.find("pin")]
    os.makedirs(workdir, exist_ok=True)
    v = os.path.join(workdir, "power_top.v")
    with open(v, "w") as f:
        f.write("module power_top (%s);\n%s  %s u (%s);\nendmodule\n" % (
            ", ".join(pins), "".join("  %s %s;\n" % (p.attrs["direction"].strip('"'), p.args[0]) for p in cellg.find("pin")),
            c, ", ".join(".%s(%s)" % (p, p) for p in pins)))
    tcl = ["read_liberty %s" % os.path.abspath(lib_path), "read_verilog %s" % os.path.abspath(v), "link_design power_top",
           "create_clock -name clk -period %.6g [get_ports %s]" % (period * 1e9, cell.clock),
           "set_load %.6g [get_ports {%s}]" % (LOAD * 1e12, " ".join(cell.outputs)),
           "set_input_transition %.7g [all_inputs]" % (SLEW * 1e9)]
    if cell.clock_c:                               # the complement moves with the clock
        tcl.append("set_power_activity -input_ports %s -activity 2 -duty 0.5" % cell.clock_c)
    for act, a in acts.items():
        tcl += ["set_power_activity -input_ports %s -activity %.6g -duty 0.5" % (cell.data, a),
                "set_power_activity -pins u/%s -activity %.6g -duty 0.5" % (cell.q, a),
                'puts "@@power %s"' % act, "report_power -instances [get_cells u] -digits 6"]
    t = os.path.join(workdir, "power.tcl")
    open(t, "w").write("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", t], capture_output=True, text=True)
    open(os.path.join(workdir, "sta.log"), "w").write(p.stdout + p.stderr)
    out = {}
    for act, body in re.findall(r"^@@power (\w+)\n(.*?)(?=^@@power |\Z)", p.stdout, re.M | re.S):
        rows = instance_power(body)
        if len(rows) == 1:
            out[act] = rows[0] * period
    if p.returncode != 0 or set(out) != set(acts):
        raise RuntimeError("OpenSTA rc=%d, report_power of %s missing (see %s)" % (
            p.returncode, " ".join(sorted(set(acts) - set(out))) or "none", os.path.join(workdir, "sta.log")))
    return out


def simulate(cell, corner, vdd, workdir):
    """the activities' figures of the circuit: {activity: energy per clock period (J)}, D/Q changes per clock period"""
    import measure
    r = measure.activity_energy(cell, corner, period=PERIOD, slew=SLEW, load=LOAD, workdir=workdir)
    n = r["cycles"]
    sim = {act: (r[act]["cell_J"] - 0.5 * LOAD * vdd * vdd * r[act]["changes"]) / n for act in ACTIVITIES}
    return sim, {act: r[act]["changes"] / n for act in ACTIVITIES}


def check(lib_path, corner, cells, spec_dir, out, sims=None):
    """each cell: simulated (the figures written to OUT/CELL.power.json), or with `sims` the circuit's figures of
    that file ({cell}: the cell's name; an earlier run's, for a damaged copy of the Liberty) against OpenSTA on LIB"""
    import measure
    lib = lib_check.parse(open(lib_path).read())
    cg = lib_check.cells_of(lib)
    vdd = ngdeck.CORNERS[corner][2]
    ok = True
    for c in cells:
        name = "LIBCHECK power %s" % c
        if c not in cg:
            print("%s FAIL not in %s" % (name, lib_path)); ok = False; continue
        own = own_energy_pins(cg[c])
        if not own:
            print("%s NA no input pin has an energy of its own in the Liberty: nothing a power tool could add twice "
                  "(its arcs' energies are checked by interp)" % name)
            continue
        try:
            cell = measure.Cell(c, os.path.join(spec_dir, c, c + ".spec"), ["build/ext/%s/%s.pex.spice" % (c, c)])
            if sims:
                rec = json.load(open(sims.format(cell=c)))
                if (rec.get("cell"), rec.get("corner")) != (c, corner):
                    raise ValueError("%s holds %s %s" % (sims.format(cell=c), rec.get("cell"), rec.get("corner")))
                sim, rate = rec["sim_J"], rec["changes_per_period"]
            else:
                sim, rate = simulate(cell, corner, vdd, os.path.join(out, c))
            sta = sta_energy(lib_path, cg[c], cell, rate, PERIOD, os.path.join(out, c))
        except Exception as e:                     # a check that cannot run fails
            print("%s FAIL could not run: %s" % (name, e)); ok = False; continue
        if not sims:
            with open(os.path.join(out, c + ".power.json.tmp"), "w") as f:
                json.dump({"cell": c, "corner": corner, "period": PERIOD, "slew": SLEW, "load": LOAD, "own_energy_pins": own,
                           "sim_J": sim, "sta_J": sta, "changes_per_period": rate}, f, indent=1, sort_keys=True)
            os.replace(os.path.join(out, c + ".power.json.tmp"), os.path.join(out, c + ".power.json"))
        good, line = verdict(c, corner, {act: (sta[act], sim[act]) for act in ACTIVITIES})
        print(line)
        ok &= good
    return ok


def read_figures(path):
    figures = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise SystemExit("LIBCHECK power - FAIL cannot read %s: %s" % (path, e.strerror))
    for n, l in enumerate(lines, 1):
        t = l.split("#")[0].split()
        if not t:
            continue
        try:
            figures[t[0]] = (float(t[1]) * 1e-15, float(t[2]) * 1e-15)
        except (IndexError, ValueError):
            raise SystemExit("power_check.py: %s:%d: not '<activity> <sta fJ> <sim fJ>': %r" % (path, n, l.rstrip()))
    return figures


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("lib")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--cells", nargs="+", required=True)
    ap.add_argument("--spec-dir", default="cells")
    ap.add_argument("--out", default="build/libcheck/power")
    ap.add_argument("--figures", help="judge these figures (the gate's fixtures) instead of running OpenSTA and ngspice")
    ap.add_argument("--sims", help="the circuit's figures from this file ({cell}: the cell's name) instead of simulating")
    a = ap.parse_args()
    if a.figures:
        good, line = verdict(a.cells[0], a.corner, read_figures(a.figures))
        print(line)
        return 0 if good else 1
    if shutil.which("sta") is None:
        print("LIBCHECK power - FAIL OpenSTA (sta) is not on PATH")
        return 1
    os.makedirs(a.out, exist_ok=True)
    return 0 if check(a.lib, a.corner, a.cells, a.spec_dir, a.out, a.sims) else 1


if __name__ == "__main__":
    sys.exit(main())
