#!/usr/bin/env python3
"""tests/lib_halved.py -- DELIBERATE DAMAGE for a test: a copy of a Liberty with every entry of one kind halved, the
factor of 2 check (b) (flow/lib_check.py interp) must catch against the circuit.

  python3 tests/lib_halved.py LIB OUT KIND      KIND: delay (cell_rise, cell_fall), transition, power (every
                                                rise_power and fall_power table), capacitance (rise_, fall_ and
                                                capacitance of every pin), constraint (every rise_ and
                                                fall_constraint: setup, hold, min_pulse_width)

Prints `HALVED KIND: N tables/values in OUT`; exit 2 (one line naming the file) if LIB cannot be read or holds no
entry of KIND.  The copy goes to OUT.tmp, then OUT."""
import os, re, sys

TABLES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
          "power": ("rise_power", "fall_power"), "constraint": ("rise_constraint", "fall_constraint")}
VALUES = {"capacitance": ("capacitance", "rise_capacitance", "fall_capacitance")}
NUMBER = re.compile(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


def halve_numbers(text):
    return NUMBER.sub(lambda m: "%.6g" % (float(m.group(0)) / 2), text)


def halved(lines, kind):
    out, n, in_table = [], 0, False
    for ln in lines:
        s = ln.strip()
        m = re.match(r"(\w+) \(\"[^\"]*\"\) \{$", s)
        if m and m.group(1) in TABLES.get(kind, ()):
            in_table, n = True, n + 1
        elif in_table and s.startswith("values("):
            head, rest = ln.split("values(", 1)
            ln = head + "values(" + halve_numbers(rest)
        elif in_table and s.startswith('"'):
            ln = halve_numbers(ln)
        elif in_table and s == "}":
            in_table = False
        m = re.match(r"(\s*)(\w+) : (-?[0-9.eE+-]+);$", ln)
        if m and m.group(2) in VALUES.get(kind, ()):
            ln, n = "%s%s : %.6g;" % (m.group(1), m.group(2), float(m.group(3)) / 2), n + 1
        out.append(ln)
    return out, n


def main():
    if len(sys.argv) != 4 or sys.argv[3] not in list(TABLES) + list(VALUES):
        print("usage: tests/lib_halved.py LIB OUT %s" % "|".join(list(TABLES) + list(VALUES)), file=sys.stderr)
        return 2
    lib, out, kind = sys.argv[1:]
    try:
        lines = open(lib).read().split("\n")
    except OSError as e:
        print("tests/lib_halved.py: cannot read %s: %s" % (lib, e), file=sys.stderr)
        return 2
    new, n = halved(lines, kind)
    if not n:
        print("tests/lib_halved.py: %s holds no %s entry" % (lib, kind), file=sys.stderr)
        return 2
    open(out + ".tmp", "w").write("\n".join(new))
    os.replace(out + ".tmp", out)
    print("HALVED %s: %d tables/values in %s" % (kind, n, out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
