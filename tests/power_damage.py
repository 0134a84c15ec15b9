#!/usr/bin/env python3
"""tests/power_damage.py IN OUT -- a damaged copy of a Liberty file for the power check (flow/power_check.py):
every value of every output pin's internal power table (power_outputs_1: the energy of an arc from a related
pin) doubled, the factor of 2 an independent check must catch.  The check must fail the copy on every cell it
checks (flow/char.mk, damage_power).  Prints `DAMAGED OUT tables=N`; exit 2 with one line, nothing written, when
IN holds no such table."""
import os, re, sys

TABLE = re.compile(r'(?:rise|fall)_power \("power_outputs_1"\) \{.*?values\((.*?)\);', re.S)
NUMBER = re.compile(r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?")


def main(src, dst):
    text = open(src).read()
    n = [0]

    def doubled(m):
        n[0] += 1
        a, b = m.span(1)
        vals = NUMBER.sub(lambda v: "%.6g" % (2 * float(v.group(0))), text[a:b])
        return m.group(0)[:a - m.start()] + vals + m.group(0)[b - m.start():]
    out = TABLE.sub(doubled, text)
    if not n[0]:
        print("power_damage: %s has no output internal power table" % src)
        return 2
    os.makedirs(os.path.dirname(dst) or ".", exist_ok=True)
    open(dst + ".tmp", "w").write(out)
    os.replace(dst + ".tmp", dst)
    print("DAMAGED %s tables=%d" % (dst, n[0]))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
