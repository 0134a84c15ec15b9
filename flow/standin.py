# flow/standin.py -- TEST ONLY: write a kit cell out as a stand-in for a Rebank cell,
# in the form our generator writes (build/ only, never committed).
#
#   klayout -b -r flow/standin.py -rd kitcell=sky130_fd_sc_hd__inv_1 -rd name=standin_inv_1 \
#           -rd out=build/standin [-rd ports="A VGND VNB VPB VPWR Y"]
#
# The files are laid out like the project's inputs (build/gds, lef, cells/NAME) under OUT:
# Writes  OUT/gds/NAME.gds : top cell NAME, kit shapes flattened; kit-only layers dropped
#                        (pin shapes xx/16, 122/16, 83/44 text, 236/0 boundary), prBoundary 235/4
#                        added from the kit's 236/0 outline (our generator's convention).
#         OUT/cells/NAME/NAME.cdl : .subckt NAME <ports> with X-instances derived from the kit spice netlist.
#         OUT/cells/NAME/NAME.spec : the pins' directions from the kit LEF (inputs, outputs), so the declared port
#                        order (inputs, VGND VNB VPB VPWR, outputs) is the kit spice netlist's.
#         OUT/lef/NAME.lef : the kit's LEF macro, renamed, with the GDS's mcons (as our writer writes them).
# Prints  STANDIN <name> OK
import os, re, sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

kit = pdk.root("flow/standin.py") + "/sky130A/libs.ref/sky130_fd_sc_hd"   # no $PDK_ROOT: one line, exit 2
src = db.Layout()
src.read(kit + "/gds/sky130_fd_sc_hd.gds")
kc = src.cell(kitcell)
if kc is None:
    print("STANDIN %s FAIL no kit cell %s" % (name, kitcell)); sys.exit(1)
for d in ("gds", "lef", "cells/" + name):
    os.makedirs(os.path.join(out, d), exist_ok=True)

ly = db.Layout(); ly.dbu = src.dbu
top = ly.create_cell(name)
drop = {(122, 16), (83, 44), (236, 0)} | {(l, 16) for l in range(60, 80)}
outline = None
for li in src.layer_indexes():
    inf = src.get_info(li)
    reg_shapes = db.Shapes()
    it = kc.begin_shapes_rec(li)
    if (inf.layer, inf.datatype) == (236, 0):
        outline = db.Region(it).bbox()
        continue
    if (inf.layer, inf.datatype) in drop:
        continue
    tl = ly.layer(inf.layer, inf.datatype)
    while not it.at_end():
        top.shapes(tl).insert(it.shape(), it.trans())
        it.next()
top.shapes(ly.layer(235, 4)).insert(outline)
ly.write(os.path.join(out, "gds", name + ".gds"))

# CDL: kit spice netlist (X-instances already, sky130_fd_pr__ names), renamed
text = open(kit + "/spice/sky130_fd_sc_hd.spice").read()
m = re.search(r"^\.subckt %s (.*?)\n(.*?)^\.ends" % re.escape(kitcell), text, re.M | re.S | re.I)
kports, body = m.group(1).split(), m.group(2)
po = (ports.split() if "ports" in globals() else kports)
assert sorted(po) == sorted(kports)
def um(mo):  # kit spice writes w=650000u (scaled by .option scale=1e-6): write plain um like our CDLs
    v = mo.group(2).lower()
    mult = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
    num = re.match(r"([0-9.e+-]+)([a-z]*)", v)
    val = float(num.group(1)) * mult[num.group(2)[:1]]  # metres x scale 1e-6 -> um
    return "%s=%g" % (mo.group(1), val)
body = re.sub(r"\b([wl])=(\S+)", um, body)
with open(os.path.join(out, "cells", name, name + ".cdl"), "w") as f:
    f.write("* stand-in derived from kit %s (test only)\n.subckt %s %s\n%s.ends\n" % (kitcell, name, " ".join(po), body))
# LEF: the kit macro, renamed (header without the kit's NOWIREEXTENSIONATPIN, which OpenROAD warns about), with
# the cell's mcons added as our writer puts them (the kit's libs.ref LEF has none): an mcon on a pin's li1 in that
# pin's PORT, every other one in OBS.
lef = open(kit + "/lef/sky130_fd_sc_hd.lef").read()
m = re.search(r"^MACRO %s\n.*?^END %s\n" % (re.escape(kitcell), re.escape(kitcell)), lef, re.M | re.S)
macro = m.group(0).replace(kitcell, name)
pin_li1 = {}                                      # pin -> li1 region of its PORT
for pm in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", macro, re.M | re.S):
    li = re.search(r"LAYER li1 ;\n((?:\s+RECT .*\n)+)", pm.group(2))
    if li:
        boxes = [db.DBox(*map(float, r.split()[1:5])).to_itype(ly.dbu) for r in li.group(1).strip().split("\n")]
        pin_li1[pm.group(1)] = db.Region(boxes)
cuts = {p: [] for p in pin_li1}
cuts[None] = []
for mc in db.Region(top.begin_shapes_rec(ly.layer(67, 44))).merged().each():
    on = [p for p, r in pin_li1.items() if not (r & db.Region(mc)).is_empty()]
    cuts[on[0] if on else None].append(mc.bbox().to_dtype(ly.dbu))
def rects(boxes, indent):
    return "".join("%sRECT %.3f %.3f %.3f %.3f ;\n" % (indent, b.left, b.bottom, b.right, b.top) for b in boxes)
for p, boxes in cuts.items():
    if p is not None and boxes:
        macro = re.sub(r"(^  PIN %s\n.*?      LAYER li1 ;\n(?:\s+RECT .*\n)+)" % re.escape(p),
                       lambda mo: mo.group(1) + "      LAYER mcon ;\n" + rects(boxes, "        "), macro, count=1, flags=re.M | re.S)
if cuts[None]:
    macro = re.sub(r"(^  OBS\n)", lambda mo: mo.group(1) + "      LAYER mcon ;\n" + rects(cuts[None], "        "), macro, count=1, flags=re.M)
with open(os.path.join(out, "lef", name + ".lef"), "w") as f:
    f.write('VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'
            + macro + "END LIBRARY\n")
dirs = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (INPUT|OUTPUT)\b", macro, re.M))
with open(os.path.join(out, "cells", name, name + ".spec"), "w") as f:
    f.write("# stand-in for %s (test only): pin directions from the kit LEF\n" % kitcell)
    for key, d in (("inputs", "INPUT"), ("outputs", "OUTPUT")):
        f.write("%s = %s\n" % (key, " ".join(p for p in po if dirs.get(p) == d)))
print("STANDIN %s OK" % name)
