# flow/png.py -- layout picture of a cell for its datasheet (KLayout in batch, no window).
#
#   klayout -zz -r flow/png.py -rd cell=CELL [-rd gds=build/gds/CELL.gds] [-rd out=build/png/CELL.png]
#
# Renders the top cell CELL with the PDK's layer colours (sky130A.lyp), all hierarchy levels, on white,
# at 150 pixels per um (at most 1600 pixels wide), and writes OUT (build/, never committed).
# The picture is checked after writing: it must exist, be a PNG, and have the planned size.
# Prints  PNG <cell> OK <out> <w>x<h>   or   PNG <cell> FAIL <why>;  exit 1 on failure.
import os, struct, sys
import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

g = globals()
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
out = g.get("out") or "build/png/%s.png" % cell
LYP = pdk.root("flow/png.py") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"   # no $PDK_ROOT: one line, exit 2

def fail(msg):
    print("PNG %s FAIL %s" % (cell, msg)); sys.exit(1)

if not os.path.isfile(gds_in):
    fail("no GDS %s" % gds_in)
ly = db.Layout(); ly.read(gds_in)
if ly.cell(cell) is None:
    fail("no cell %s in %s" % (cell, gds_in))
bb = ly.cell(cell).dbbox()
if bb.empty():
    fail("cell %s is empty" % cell)
scale = min(150.0, 1600.0 / bb.width())
w, h = int(round(bb.width() * scale)) + 40, int(round(bb.height() * scale)) + 40

lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
ci = lv.load_layout(gds_in, 0)
lv.load_layer_props(LYP)
lv.select_cell(lv.cellview(ci).layout().cell(cell).cell_index(), ci)
lv.max_hier()
lv.zoom_fit()
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
lv.save_image(out + ".tmp", w, h)
with open(out + ".tmp", "rb") as f:
    head = f.read(24)
if head[:8] != b"\x89PNG\r\n\x1a\n" or struct.unpack(">II", head[16:24]) != (w, h):
    fail("%s is not a %dx%d PNG" % (out + ".tmp", w, h))
os.replace(out + ".tmp", out)
print("PNG %s OK %s %dx%d" % (cell, out, w, h))
