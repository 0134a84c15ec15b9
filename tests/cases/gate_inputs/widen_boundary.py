# tests/cases/gate_inputs/widen_boundary.py -- garbled input of xor_kit: a copy of a cell whose boundary is widened
# to a width no kit cell has, so that xor_kit finds no kit cell to compare it with (KLayout Python).
#
#   klayout -b -r tests/cases/gate_inputs/widen_boundary.py -rd cell=C -rd gds=build/gds/C.gds -rd out=OUT.gds -rd width=16.10
#
# Every shape of C is kept; the boundary shapes (235/4 and 81/4, the layers xor_kit reads C's size from) are
# replaced by one box (0,0)-(width,height of the old boundary).  The kit's widths run 0.46-16.56 um in steps of
# 0.46 with no cell of 15.64 or 16.10 um (sky130_fd_sc_hd.gds, boundary 236/0): tests/gate_inputs.sh uses 16.10.
# Prints  WIDEN <cell> OK <old width> -> <new width>   or   WIDEN <cell> ERROR <why>  (exit 2).
import sys
import klayout.db as db

g = globals()


def error(msg):
    print("WIDEN %s ERROR %s" % (g.get("cell", "?"), msg))
    sys.exit(2)


for k in ("cell", "gds", "out", "width"):
    if not g.get(k):
        error("missing -rd %s=" % k)
ly = db.Layout()
try:
    ly.read(gds)
except Exception as e:
    error("cannot read %s: %s" % (gds, e))
top = ly.cell(cell)
if top is None:
    error("no cell %s in %s" % (cell, gds))
old = None
for (l, d) in ((235, 4), (81, 4)):
    li = ly.find_layer(l, d)
    if li is None:
        continue
    r = db.Region(top.begin_shapes_rec(li))
    if r.is_empty():
        continue
    old = old or r.bbox()
    for c in [top] + [ly.cell(i) for i in top.called_cells()]:
        c.shapes(li).clear()
    top.shapes(li).insert(db.Box(0, 0, int(round(float(width) / ly.dbu)), r.bbox().top))
if old is None:
    error("no boundary 235/4 or 81/4 in %s" % gds)
ly.write(out)
print("WIDEN %s OK %.2f -> %.2f" % (cell, old.width() * ly.dbu, float(width)))
