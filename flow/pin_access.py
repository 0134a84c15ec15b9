# flow/pin_access.py -- can a block router reach every signal pin of a cell?  (OpenROAD's detailed router)
#
#   CELL=C LEF=lef/C.lef OUT=build/check/C/pin_access openroad -python -exit flow/pin_access.py
#
# Places the cell alone in a small design, two rows of unithd with the kit's tracks (`make_tracks` from the kit's
# sky130_fd_sc_hd__nom.tlef, the same tracks as OpenROAD-flow-scripts' sky130hd), in every orientation a placer
# may give it (N, FS, FN, S), each at two x offsets (the met1 track pitch, 0.34 um, is not a multiple of the site),
# and runs the detailed router's pin access (`pin_access`, signal layers met1-met5 as the block flow routes).
# Every signal pin must get at least one access point: the router stops a block with DRT-0073 otherwise.
# Prints
#   PINACCESS_PIN <cell> <pin> <n>        access points of the pin, over the design's unique instances (DRT gives
#                                         instances of one orientation and track offset one set)
#   PINACCESS <cell> PASS|FAIL <why>      exit 0 / 1; exit 2 on bad input (no verdict from OpenROAD = failure)
# When a pin has none, the router stops pin access (DRT-0073) before any count: flow/pin_access.sh prints its
# "No access point for INST/PIN" lines as PINACCESS_NOAP.
# The script body runs in main() under `openroad -python` (where __name__ is "__main__"); importing the module
# needs neither OpenROAD nor the kit (tests/extremes tests fewest_access).
import os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

ORIENTS = (("N", "R0", 0), ("FN", "MY", 0), ("FS", "MX", 1), ("S", "R180", 1))   # name, odb orient, row
OFFSETS = (0, 1)                                                                  # extra sites before the cell


def fewest_access(counts):
    """(access points, pin) of the pin with the fewest access points (the first such pin on a tie): the PASS
    line names it"""
    pin = min(counts, key=counts.get)
    return counts[pin], pin


def main():
    from openroad import Design, Tech

    cell = os.environ.get("CELL", "")
    lef = os.environ.get("LEF") or "lef/%s.lef" % cell
    out = os.environ.get("OUT") or "build/check/%s/pin_access" % cell
    tlef = pdk.path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
                    "flow/pin_access.py")                  # no $PDK_ROOT: one line, exit 2

    def verdict(ok, why, code=None):
        print("PINACCESS %s %s %s" % (cell, "PASS" if ok else "FAIL", why))
        sys.exit(0 if ok else (code or 1))

    for f in (lef, tlef):
        if not os.path.isfile(f):
            verdict(False, "cannot read %s" % f, 2)
    os.makedirs(out, exist_ok=True)
    tech = Tech()
    for f in (tlef, lef):
        try:                                      # OpenROAD raises on a LEF it cannot parse (ODB-0292)
            tech.readLef(f)
        except RuntimeError as e:
            verdict(False, "cannot read %s: OpenROAD %s (see %s/openroad.log)" % (f, e, out), 2)
    master = tech.getDB().findMaster(cell)
    if master is None:
        verdict(False, "no MACRO %s in %s" % (cell, lef), 2)
    pins = [m.getName() for m in master.getMTerms() if m.getSigType() in ("SIGNAL", "CLOCK")]
    if not pins:
        verdict(False, "%s has no signal pin" % cell, 2)

    # One instance per orientation and offset, every pin on a net of its own (no top-level ports: none to place).
    insts = [("u_%s_%d" % (o, k), o, orient, row, k) for (o, orient, row) in ORIENTS for k in OFFSETS]
    lines = ["module pa_top ();"]
    for name, *_ in insts:
        lines.append("  %s %s (%s);" % (cell, name, ", ".join(".%s(%s_%s)" % (p, name, p) for p in pins)))
    lines.append("endmodule")
    lines = lines[:1] + ["  wire %s;" % ", ".join("%s_%s" % (n, p) for n, *_ in insts for p in pins)] + lines[1:]
    verilog = os.path.join(out, "pa_top.v")
    with open(verilog, "w") as fh:
        fh.write("\n".join(lines) + "\n")

    site = 0.46
    width = master.getWidth() / 1000.0
    slot = width + (max(OFFSETS) + 2) * site                  # each instance in a slot of its own, a gap between
    per_row = len(insts) // 2
    core_w = round(per_row * slot / site + 0.5) * site
    d = Design(tech)
    d.readVerilog(verilog)
    d.link("pa_top")
    d.evalTclString("initialize_floorplan -die_area {0 0 %.2f 10.88} -core_area {%.2f 2.72 %.2f 8.16} -site unithd"
                    % (core_w + 2 * 2.76, 2.76, 2.76 + core_w))
    d.evalTclString("make_tracks")
    col = {0: 0, 1: 0}
    for name, o, orient, row, k in insts:
        x = 2.76 + col[row] * slot + k * site
        col[row] += 1
        # place_inst -origin is the cell's own origin; mirrored orientations need the opposite corner there
        flip_x = orient in ("MY", "R180")
        flip_y = orient in ("MX", "R180")
        ox = x + (width if flip_x else 0)
        oy = 2.72 + row * 2.72 + (2.72 if flip_y else 0)
        d.evalTclString("place_inst -name %s -origin {%.3f %.3f} -orientation %s -status PLACED"
                        % (name, ox, oy, orient))
    d.evalTclString("set_routing_layers -signal met1-met5")
    block = d.getBlock()
    for inst in block.getInsts():                                  # the placement is what was meant
        b = inst.getBBox()
        if b.xMin() < 2760 or b.yMin() < 2720 or b.yMax() > 8160:
            verdict(False, "internal: %s placed off the core at %s" % (inst.getName(), (b.xMin(), b.yMin())), 2)

    # DRT-0073 "No access point for INST/PIN" ends pin access with a Tcl error (evalTclString does not raise it)
    error = d.evalTclString("if {[catch {pin_access} e]} { set e } else { list }")
    if error:                        # the DRT-0073 lines (flow/pin_access.sh prints them) name the pins
        verdict(False, "pin_access stopped (%s): a pin has no access point" % error)
    counts = {p: 0 for p in pins}
    for ap in block.getAccessPoints():
        name = ap.getMPin().getMTerm().getName()
        if name in counts:
            counts[name] += 1
    for p in pins:
        print("PINACCESS_PIN %s %s %d" % (cell, p, counts[p]))
    none = [p for p in pins if counts[p] == 0]
    if none:
        verdict(False, "no access point for %s" % " ".join(none))
    verdict(True, "%d pins, %d orientations x %d offsets, fewest access points %d (%s)"
            % ((len(pins), len(ORIENTS), len(OFFSETS)) + fewest_access(counts)))


if __name__ == "__main__":
    main()
