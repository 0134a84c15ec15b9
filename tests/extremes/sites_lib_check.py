"""Both-order tests of flow/lib_check.py's pick in check (b) (interp): the tolerance an entry is judged by
(outside), the larger of the relative band and the floor, through compare_entries on a fixture cell and a record
of simulated entries (the values themselves are flow/lib_resim.py's: tests/extremes/sites_lib_resim.py)."""
from common import both_orders, site

FIXTURE_LIB = """library ("fixture") {
  cell ("fixture_inv_1") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("%(delay)s, %(delay)s", "%(delay)s, %(delay)s");
        }
      }
      internal_power () {
        related_pin : "A";
        fall_power ("power_outputs_1") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("%(fall)s, %(fall)s", "%(fall)s, %(fall)s");
        }
        rise_power ("power_outputs_1") {
          index_1("0.01, 0.1");
          index_2("0.001, 0.01");
          values("%(rise)s, %(rise)s", "%(rise)s, %(rise)s");
        }
      }
    }
  }
}
"""
# where each simulated entry sits in the fixture: (group, kind); every one at a point strictly between the index
# points of its flat table (0.03 ns, 0.003 pF)
WHERE = {"cell_rise": ("timing/A/combinational", "delay"), "rise_power": ("power/A", "power"),
         "fall_power": ("power/A", "power")}


def judged(tables, sims):
    """compare_entries on the fixture cell whose flat tables hold `tables` (ns, pJ) and a record of the simulated
    `sims` [(entry, value in s or J)] in that order: (every entry judged, the entries flagged)"""
    import lib_check
    cellg = lib_check.cells_of(lib_check.parse(FIXTURE_LIB % tables))["fixture_inv_1"]
    rec = {"cell": "fixture_inv_1", "entries": [
        {"pin": "Y", "group": WHERE[e][0], "entry": e, "kind": WHERE[e][1], "point": [0.03, 0.003], "sim": v}
        for e, v in sims]}
    items = lib_check.compare_entries(cellg, rec)
    names = sorted(tok.split("=")[0].split(":")[-1] for kind, off, tok in items)
    return names == sorted(WHERE), sorted(tok.split("=")[0].split(":")[-1] for kind, off, tok in items if off)


@site("lib_check_interp_tolerance", "lib_check.py", r"return abs\(lib_v - sim_v\) > max\(rel \* abs\(sim_v\), floor\)")
def interp_tolerance():
    # The two bounds in both orders: rise_power 5 fJ has a band of 0.5 fJ under the power floor of 1 fJ, fall_power
    # 50 fJ a band of 5 fJ over it; cell_rise 210 ps a band of 21 ps over its floor of 0.
    sims = [("rise_power", 5e-15), ("fall_power", 50e-15), ("cell_rise", 210e-12)]
    # inside the larger bound, outside the smaller: 0.8 fJ off (inside the floor), 4 fJ off (inside the band),
    # 10 ps off (inside the band)
    inside = {"rise": "0.0058", "fall": "0.054", "delay": "0.2"}
    a = both_orders(sims, lambda s: judged(inside, s), (True, []), "entries inside the larger of band and floor")
    # outside both: 1.5 fJ, 7 fJ and 40 ps off
    outside = {"rise": "0.0065", "fall": "0.057", "delay": "0.25"}
    b = both_orders(sims, lambda s: judged(outside, s), (True, ["cell_rise", "fall_power", "rise_power"]),
                    "entries outside band and floor")
    return a + "; " + b
