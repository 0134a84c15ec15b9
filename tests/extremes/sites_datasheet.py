"""Both-order tests of flow/datasheet.py's picks in the kit-peer table: the worst delay and the worst transition
over the cell's arcs, and the largest input capacitance."""
from common import both_orders, site

# flat tables (one value everywhere) around the reference point, 0.0531 ns slew and 5 fF, so that the value read
# there is the one written
TABLE = '''        %s ("fixture_2x2") {
          index_1 ("0.01000, 1.500");
          index_2 ("0.0005000, 0.1600");
          values ("%s, %s", "%s, %s");
        }
'''


def timing(related, **tables):
    """a timing group of pin Y related to `related`, one flat table per keyword (cell_rise=0.110, ...; ns)"""
    body = "".join(TABLE % (k, v, v, v, v) for k, v in tables.items())
    return ('      timing () {\n        related_pin : "%s";\n        timing_sense : negative_unate;\n'
            '        timing_type : combinational;\n%s      }\n' % (related, body))


def input_pin(name, cap):
    return '    pin ("%s") {\n      direction : "input";\n      capacitance : %s;\n    }\n' % (name, cap)


def fixture_summary(inputs, timings):
    """datasheet.summary of a two-input cell with the given input pin groups and Y's timing groups, in that order;
    Y carries a capacitance larger than either input's, which the largest input capacitance must not take"""
    import datasheet, lib_check
    text = ('library ("extremes_fixture") {\n  cell ("rebank_nand2_fixture") {\n    area : 5.005;\n'
            '    cell_leakage_power : 0.001500;\n%s    pin ("Y") {\n      direction : "output";\n'
            '      capacitance : 0.009000;\n      max_capacitance : 0.1600;\n      function : "!(A & B)";\n%s    }\n  }\n}\n'
            % ("".join(inputs), "".join(timings)))
    return datasheet.summary(lib_check.parse(text).find("cell")[0])


INPUTS = [input_pin("A", "0.002100"), input_pin("B", "0.003500")]
# delays and transitions (ns): the largest of each in the B arc, the smallest too, so that in either order of the
# arcs one of them is read first and the other last
ARCS = [timing("A", cell_rise="0.1100", cell_fall="0.09000", rise_transition="0.06000", fall_transition="0.04500"),
        timing("B", cell_rise="0.07000", cell_fall="0.1500", rise_transition="0.08500", fall_transition="0.03000")]


def in_ps(x):
    return round(x * 1e3, 3)


@site("datasheet_worst_delay", "datasheet.py", r"\"delay\": max\(d\) if d else None")
def worst_delay():
    return both_orders(ARCS, lambda xs: in_ps(fixture_summary(INPUTS, xs)["delay"]), 150.0,
                       "the kit-peer table's delay, the worst over the arcs' rise and fall (ps)")


@site("datasheet_worst_tran", "datasheet.py", r"\"tran\": max\(tr\) if tr else None")
def worst_tran():
    return both_orders(ARCS, lambda xs: in_ps(fixture_summary(INPUTS, xs)["tran"]), 85.0,
                       "the kit-peer table's transition, the worst over the arcs' rise and fall (ps)")


@site("datasheet_largest_cap", "datasheet.py", r"\"cap\": max\(caps\) if caps else None")
def largest_cap():
    # the pins in either order in the cell group
    return both_orders(INPUTS, lambda xs: round(fixture_summary(xs, ARCS)["cap"] * 1e3, 3), 3.5,
                       "the kit-peer table's input cap, the largest pin's (fF)")
