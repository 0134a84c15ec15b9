#!/usr/bin/env python3
"""tests/detff_power_case.py LIB SIMS -- the case c-detff-power (tests/fixtures/c-detff-power/, as filed) on the
run's Liberty: its OpenSTA script, with LIB for the committed tt file it names and the fixture's top.v, reports
one rebank_detff_1's internal power with D and Q changing at every clock edge, then idle; each must agree with
the circuit under the same activity, SIMS (flow/power_check.py's rebank_detff_1.power.json of the tt corner: the
extracted netlist simulated by measure.activity_energy), within the power check's tolerance.  The script's
conditions (clock period, input transition, load, activities) must be the ones SIMS was simulated at.
Prints `PASS|FAIL power/case/c-detff-power (...)`; exit 1 on FAIL."""
import json, os, re, subprocess, sys, tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import power_check

CASE = os.path.join(ROOT, "tests", "fixtures", "c-detff-power")
NAME = "power/case/c-detff-power"


def fail(why):
    print("FAIL %s (%s)" % (NAME, why))
    return 1


def main(lib, sims):
    tcl = open(os.path.join(CASE, "power.tcl")).read()
    for old, new in (("lib/rebank__tt_027C_1v80.lib", os.path.abspath(lib)),
                     ("../shared/cases/c-detff-power/top.v", os.path.join(CASE, "top.v"))):
        if old not in tcl:
            return fail("the case's script no longer names %s" % old)
        tcl = tcl.replace(old, new)
    try:
        rec = json.load(open(sims))
    except (OSError, ValueError) as e:
        return fail("no circuit figures: %s" % e)
    got = {"period": float(re.search(r"create_clock .*-period (\S+)", tcl).group(1)) * 1e-9,
           "load": float(re.search(r"set_load (\S+)", tcl).group(1)) * 1e-12,
           "slew": float(re.search(r"set_input_transition (\S+)", tcl).group(1)) * 1e-9}
    acts = [float(x) for x in re.findall(r"set_power_activity -input_ports D -activity (\S+)", tcl)]
    want_acts = [rec["changes_per_period"]["toggle"], rec["changes_per_period"]["idle"]]
    if rec.get("cell") != "rebank_detff_1" or rec.get("corner") != "tt" or acts != want_acts or \
            any(abs(got[k] - rec[k]) > 1e-6 * rec[k] for k in got):
        return fail("the case's conditions %s, D activities %s are not those of %s (%s %s, period %g, load %g, "
                    "slew %g, activities %s)" % (got, acts, sims, rec.get("cell"), rec.get("corner"), rec["period"],
                                                 rec["load"], rec["slew"], want_acts))
    with tempfile.TemporaryDirectory() as d:
        t = os.path.join(d, "power.tcl")
        open(t, "w").write(tcl)
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", t], capture_output=True, text=True)
    rows = power_check.instance_power(p.stdout)
    if p.returncode != 0 or len(rows) != 2:
        return fail("OpenSTA rc=%d printed %d report_power rows of u, 2 expected: %s" % (
            p.returncode, len(rows), (p.stdout + p.stderr).strip()[-160:]))
    figures = {act: (w * got["period"], rec["sim_J"][act]) for act, w in zip(("toggle", "idle"), rows)}
    ok, line = power_check.verdict("rebank_detff_1", "tt", figures, ("toggle", "idle"))
    print("%s %s (%s)" % ("PASS" if ok else "FAIL", NAME, line))
    return 0 if ok else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
