"""Both-order tests of flow/lib_check.py's picks in check (b) (interp): the simulated value of each entry as the
Liberty writer derives it from the arcs (a pulse generator: the worst of the two clock edges; any other cell: the
worst of the arcs that share a table), and the tolerance an entry is judged by, the larger of the relative band
and the floor."""
from common import both_orders, site


def pulse_arc(to, from_dir, first, second, first_tr, second_tr):
    """a CLK -> P or PB pulse arc at one point, as arc_point gives it (s, J)"""
    return {"from": "CLK", "to": to, "kind": "pulse", "from_dir": from_dir, "first": first, "second": second,
            "first_tr": first_tr, "second_tr": second_tr, "energy": 60e-15 if to == "P" else 0.0}


# The two clock edges of a pulse generator: each of the four pulse values is larger on a different edge than its
# neighbour's, so an entry built of the wrong edge (or the wrong end) is another number.
EDGES = {"rise": dict(first=230e-12, second=760e-12, first_tr=46e-12, second_tr=58e-12),
         "fall": dict(first=250e-12, second=740e-12, first_tr=41e-12, second_tr=64e-12)}
# per output, the entry and its known value: P rises first (cell_rise = the pulse start), PB falls first
PULSE_WANT = {"cell_rise": {"P": 250e-12, "PB": 760e-12}, "cell_fall": {"P": 760e-12, "PB": 250e-12},
              "rise_transition": {"P": 46e-12, "PB": 64e-12}, "fall_transition": {"P": 64e-12, "PB": 46e-12}}


def pulse_entry(entry):
    import lib_check
    out = {}
    for pin in ("P", "PB"):
        arcs = [pulse_arc(pin, d, **v) for d, v in EDGES.items()]
        pick = lambda arcs: lib_check.entry_values(arcs, "combinational", pin == "P").get(entry)
        out[pin] = both_orders(arcs, pick, PULSE_WANT[entry][pin], "%s's %s over the two clock edges (s)" % (pin, entry))
    return "; ".join(out.values())


@site("lib_check_pulse_cell_rise", "lib_check.py", r'vals\["cell_rise"\] = max\(a\[start\] for a in arcs\)')
def pulse_cell_rise():
    return pulse_entry("cell_rise")


@site("lib_check_pulse_cell_fall", "lib_check.py", r'vals\["cell_fall"\] = max\(a\[end\] for a in arcs\)')
def pulse_cell_fall():
    return pulse_entry("cell_fall")


@site("lib_check_pulse_rise_transition", "lib_check.py", r'vals\["rise_transition"\] = max\(a\[start \+ "_tr"\]')
def pulse_rise_transition():
    return pulse_entry("rise_transition")


@site("lib_check_pulse_fall_transition", "lib_check.py", r'vals\["fall_transition"\] = max\(a\[end \+ "_tr"\]')
def pulse_fall_transition():
    return pulse_entry("fall_transition")


def comb_arc(from_dir, to_dir, when, delay, transition):
    """an A -> Y arc of an xnor-like cell at one point, as arc_point gives it (s, J)"""
    return {"from": "A", "to": "Y", "kind": "combinational", "from_dir": from_dir, "to_dir": to_dir, "when": when,
            "delay": delay, "transition": transition, "energy": 4e-15}


# Y rises after A rises with B=1 and after A falls with B=0 (one cell_rise table, likewise Y falls); per output
# edge the larger delay and the larger transition come from different arcs.
SHARED = [comb_arc("rise", "rise", {"B": 1}, 120e-12, 55e-12), comb_arc("fall", "rise", {"B": 0}, 140e-12, 47e-12),
          comb_arc("rise", "fall", {"B": 0}, 110e-12, 31e-12), comb_arc("fall", "fall", {"B": 1}, 95e-12, 35e-12)]


def shared_entries(entries):
    import lib_check
    return lambda arcs: {e: lib_check.entry_values(arcs, "combinational", False).get(e) for e in entries}


@site("lib_check_shared_delay", "lib_check.py", r'vals\["cell_" \+ d\] = max\(a\["delay"\] for a in ds\)')
def shared_delay():
    return both_orders(SHARED, shared_entries(("cell_rise", "cell_fall")), {"cell_rise": 140e-12, "cell_fall": 110e-12},
                       "the A -> Y delays of two when states per output edge (s)")


@site("lib_check_shared_transition", "lib_check.py", r'vals\[d \+ "_transition"\] = max\(a\["transition"\] for a in ds\)')
def shared_transition():
    return both_orders(SHARED, shared_entries(("rise_transition", "fall_transition")),
                       {"rise_transition": 55e-12, "fall_transition": 35e-12},
                       "the A -> Y transitions of two when states per output edge (s)")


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


def judged(tables, entries):
    """compare_entries on the fixture cell whose flat tables hold `tables` (ns, pJ) and simulated `entries`
    [(entry, value in s or J)]: (verdict, the entries flagged)"""
    import lib_check
    cellg = lib_check.cells_of(lib_check.parse(FIXTURE_LIB % tables))["fixture_inv_1"]
    sims = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "slew": 0.03e-9, "load": 0.003e-12,
            "values": dict(entries)}
    ok, detail = lib_check.compare_entries(cellg, sims)
    return ok, sorted(t.split("=")[0] for t in detail.split() if t.endswith("!"))


@site("lib_check_interp_tolerance", "lib_check.py", r"bad = abs\(lib_v - sim_v\) > max\(rel \* abs\(sim_v\), floor\)")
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
    b = both_orders(sims, lambda s: judged(outside, s), (False, ["cell_rise", "fall_power", "rise_power"]),
                    "entries outside band and floor")
    return a + "; " + b
