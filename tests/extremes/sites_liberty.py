"""Both-order tests of flow/liberty.py's picks: the worst of the arcs that share a table (the `when` states of
a combinational cell, the two clock edges of a pulse generator), an input pin's max_transition, an output pin's
max_capacitance and max_transition.  Each writes one fixture cell with write_cell and reads the text back."""
import re

from common import Miss, both_orders, site

# Two 2 x 2 tables, each the larger in two entries: LARGER is their elementwise larger, and their elementwise
# smaller differs from it in every entry, so a table built of the wrong end shows wherever it is read.
UPPER_LEFT = [[1.0, 4.0], [5.0, 2.0]]
LOWER_RIGHT = [[3.0, 2.0], [1.0, 6.0]]
LARGER = [[3.0, 4.0], [5.0, 6.0]]
SLEWS = [0.01e-9, 1.5e-9]
LOADS = [0.5e-15, 10e-15]


def scaled(rows, ns):
    """a table of rows x ns nanoseconds, in seconds (the characterization JSON's unit)"""
    return [[x * ns * 1e-9 for x in r] for r in rows]


def in_ns(rows, ns):
    return [[round(x * ns, 6) for x in r] for r in rows]


def comb_arc(from_dir, to_dir, when, delay, transition):
    return {"from": "A", "to": "Y", "kind": "combinational", "from_dir": from_dir, "to_dir": to_dir, "when": when,
            "delay": delay, "transition": transition, "energy": [[1e-15] * len(r) for r in delay]}


def pulse_arc(from_dir, first, second, first_tr, second_tr):
    return {"from": "CLK", "to": "P", "kind": "pulse", "from_dir": from_dir, "first": first, "second": second,
            "first_tr": first_tr, "second_tr": second_tr, "energy": [[1e-15] * len(r) for r in first]}


def xnor_doc(arcs, slews=SLEWS, loads=LOADS):
    """an xnor-like cell A B -> Y: Y rises after A rises with B=1 and after A falls with B=0 (one cell_rise table)"""
    keys = {"lib_class": "combinational", "inputs": "A B", "outputs": "Y", "lib_function_Y": "!(A^B)"}
    cap = {"rise": 2e-15, "fall": 2e-15}
    return {"cell": "fixture_xnor2_1", "vdd": 1.8, "spec": {"keys": keys}, "leakage": [[{"A": 0, "B": 0}, 1e-12]],
            "tables": {"slews": list(slews), "loads": {"Y": list(loads)}, "arcs": arcs,
                       "pin_cap": {"A": cap, "B": cap}, "pin_energy": {}}}


def pulsegen_doc(arcs):
    """a pulse generator CLK -> P, both clock edges (one timing group, the worst of the two edges)"""
    keys = {"lib_class": "pulsegen", "inputs": "CLK", "outputs": "P", "lib_clock": "CLK", "lib_clock_edges": "both",
            "lib_pulse": "P"}
    return {"cell": "fixture_dpgen_1", "vdd": 1.8, "spec": {"keys": keys}, "leakage": [[{"CLK": 0}, 1e-12]],
            "tables": {"slews": list(SLEWS), "loads": {"P": list(LOADS)}, "arcs": arcs,
                       "pin_cap": {"CLK": {"rise": 14e-15, "fall": 17e-15}}, "pin_energy": {}}}


def written(doc):
    """write_cell's text of one fixture cell, read back: {pin: {"attrs": {...}, "tables": {(related pin, table
    name): rows in the Liberty's units}}}"""
    import liberty
    w = liberty.W()
    liberty.write_cell(w, doc, 1.25)
    pins, pin, related, name, rows = {}, None, None, None, None
    for line in w.lines:
        s = line.strip()
        m = re.match(r'pin \("(\w+)"\) \{$', s)
        if m:
            pin = pins.setdefault(m.group(1), {"attrs": {}, "tables": {}})
            continue
        m = re.match(r'(\w+) : "?([^";]*)"?;$', s)
        if m and pin is not None:
            if m.group(1) == "related_pin":
                related = m.group(2)
            else:
                pin["attrs"].setdefault(m.group(1), m.group(2))
            continue
        m = re.match(r'(\w+) \("del_1_7_7"\) \{$', s)
        if m:
            name = m.group(1)
            continue
        if name and (s.startswith("values(") or rows is not None):
            rows = (rows or []) + [[float(x) for x in q.split(",")] for q in re.findall(r'"([^"]*)"', s)]
            if s.endswith(");"):
                pin["tables"][(related, name)] = rows
                name, rows = None, None
    return pins


def table(pins, pin, related, name):
    t = pins.get(pin, {}).get("tables", {}).get((related, name))
    if t is None:
        raise Miss("write_cell wrote no %s table of %s related to %s" % (name, pin, related))
    return [[round(x, 6) for x in r] for r in t]


@site("liberty_worst_table", "liberty.py", r"return \[\[max\(x, y\) for x, y in zip\(r, s\)\]")
def worst_table():
    # arcs that share a table: two `when` states of A -> Y rise, the delay and the transition each larger in
    # a different corner of the table
    when = [comb_arc("rise", "rise", {"B": 1}, scaled(UPPER_LEFT, 0.1), scaled(LOWER_RIGHT, 0.05)),
            comb_arc("fall", "rise", {"B": 0}, scaled(LOWER_RIGHT, 0.1), scaled(UPPER_LEFT, 0.05))]
    pick = lambda arcs: [table(written(xnor_doc(arcs)), "Y", "A", nm) for nm in ("cell_rise", "rise_transition")]
    a = both_orders(when, pick, [in_ns(LARGER, 0.1), in_ns(LARGER, 0.05)],
                    "the A -> Y cell_rise and rise_transition of two when states (ns)")

    # a pulse generator's two clock edges: what the rising edge gives in one corner, the falling edge gives in
    # another; the given order puts the first bundle on the rising edge, reversed on the falling edge
    def edges(bundles):
        return [pulse_arc(d, *(scaled(t, ns) for t, ns in zip(b, (0.1, 0.2, 0.05, 0.03))))
                for d, b in zip(("rise", "fall"), bundles)]
    bundles = [(UPPER_LEFT, LOWER_RIGHT, UPPER_LEFT, LOWER_RIGHT), (LOWER_RIGHT, UPPER_LEFT, LOWER_RIGHT, UPPER_LEFT)]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")       # P: first, second, their slews
    pick = lambda bs: [table(written(pulsegen_doc(edges(bs))), "P", "CLK", nm) for nm in names]
    b = both_orders(bundles, pick, [in_ns(LARGER, ns) for ns in (0.1, 0.2, 0.05, 0.03)],
                    "the CLK -> P pulse tables of the two clock edges (ns)")
    return a + "; " + b


def one_arc_doc(slews=SLEWS, loads=LOADS):
    """an xnor-like cell with one arc, its tables as large as the axes"""
    flat = lambda ns: [[ns * 1e-9] * len(loads) for _ in slews]
    return xnor_doc([comb_arc("rise", "rise", {"B": 1}, flat(0.1), flat(0.05))], slews, loads)


@site("liberty_input_max_transition", "liberty.py", r'w\.attr\("max_transition", num\(max\(slews\) \* 1e9\)\)')
def input_max_transition():
    pick = lambda slews: [written(one_arc_doc(slews=slews))[p]["attrs"].get("max_transition") for p in ("A", "B")]
    return both_orders([0.0230506e-9, 1.5e-9, 0.122474e-9], pick, ["1.500", "1.500"],
                       "the input pins' max_transition (ns), the largest table slew")


@site("liberty_max_capacitance", "liberty.py", r'w\.attr\("max_capacitance", num\(max\(loads\) \* 1e12\)\)')
def max_capacitance():
    pick = lambda loads: written(one_arc_doc(loads=loads))["Y"]["attrs"].get("max_capacitance")
    return both_orders([2.1375e-16, 10e-15, 0.5e-15], pick, "0.01000",
                       "the output pin's max_capacitance (pF), the largest table load")


@site("liberty_output_max_transition", "liberty.py", r"mt = max\(mt, max\(max\(r\) for r in a\[k\]\)\)")
def output_max_transition():
    # the largest entry sits in one arc's one row; the largest of the row minima (0.4) and the largest of the
    # tables' smallest row maxima (0.5) are other numbers, so a min in any of the three places shows
    when = [comb_arc("rise", "rise", {"B": 1}, scaled(UPPER_LEFT, 0.1), scaled([[0.1, 0.8], [0.3, 0.2]], 1)),
            comb_arc("fall", "rise", {"B": 0}, scaled(LOWER_RIGHT, 0.1), scaled([[0.5, 0.4], [0.2, 0.6]], 1))]
    pick = lambda arcs: written(xnor_doc(arcs))["Y"]["attrs"].get("max_transition")
    a = both_orders(when, pick, "0.8000", "Y's max_transition over two arcs' transitions (ns)")

    # a pulse generator: first_tr and second_tr of both edges count; the largest is the rising edge's second_tr
    # (row minima give 0.5 at most, the tables' smallest row maxima 0.55)
    d = scaled(UPPER_LEFT, 0.1)
    edges = [pulse_arc("rise", d, d, scaled([[0.1, 0.2], [0.3, 0.25]], 1), scaled([[0.15, 0.9], [0.35, 0.1]], 1)),
             pulse_arc("fall", d, d, scaled([[0.6, 0.5], [0.2, 0.55]], 1), scaled([[0.05, 0.1], [0.1, 0.2]], 1))]
    pick = lambda arcs: written(pulsegen_doc(arcs))["P"]["attrs"].get("max_transition")
    b = both_orders(edges, pick, "0.9000", "P's max_transition over both clock edges' pulse transitions (ns)")
    return a + "; " + b
