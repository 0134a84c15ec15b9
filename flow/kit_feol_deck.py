#!/usr/bin/env python3
"""flow/kit_feol_deck.py OUT THREADS -- the kit's sky130A.lydrc as a DRC script with its front-end group on.

The deck's own text (the DSL in the macro's <text>) switches its groups in lines of its own: `FEOL = false`,
`BEOL = true`, `OFFGRID = true`, and runs `threads(4)`, `verbose(true)`.  OUT gets that text with FEOL on, BEOL and
OFFGRID off (flow/klayout_drc.sh runs the kit's sky130A_mr.drc for those), THREADS threads and no verbose log;
every other line is the kit's.  Each switch line must be there exactly once: a deck that reads otherwise is a kit
this flow was not written for (one line, exit 2, nothing written)."""
import os, sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

SWITCHES = [("FEOL    = false # front-end-of-line checks", "FEOL    = true # front-end-of-line checks"),
            ("BEOL    = true # back-end-of-line checks", "BEOL    = false # back-end-of-line checks"),
            ("OFFGRID = true # manufacturing grid/angle checks", "OFFGRID = false # manufacturing grid/angle checks"),
            ("verbose(true)", "verbose(false)")]


def main(out, threads):
    src = pdk.path("sky130A/libs.tech/klayout/drc/sky130A.lydrc", "flow/kit_feol_deck.py")   # no $PDK_ROOT: exit 2
    try:
        text = ET.parse(src).getroot().findtext("text")
    except (OSError, ET.ParseError) as e:
        print("kit_feol_deck: cannot read %s: %s" % (src, e), file=sys.stderr)
        return 2
    for old, new in SWITCHES + [("threads(4)", "threads(%d)" % int(threads))]:
        if not text or text.count(old) != 1:
            print("kit_feol_deck: %s: the line %r is not there exactly once" % (src, old), file=sys.stderr)
            return 2
        text = text.replace(old, new)
    with open(out + ".tmp", "w") as f:
        f.write("# %s with its front-end group on (flow/kit_feol_deck.py)\n%s" % (src, text))
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
