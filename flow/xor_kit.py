# flow/xor_kit.py -- prove a cell is not a copy of any kit cell (KLayout Python).
#
#   klayout -b -r flow/xor_kit.py -rd cell=CELL [-rd gds=build/gds/CELL.gds]
#
# XORs layers diff 65/20, tap 65/44, poly 66/20, li1 67/20, met1 68/20 (each flattened and merged)
# of CELL against every cell of the kit GDS sky130_fd_sc_hd.gds whose boundary (kit 236/0 or 81/4)
# has the same size as CELL's (235/4 or 81/4); cells of another size cannot be equal and are skipped.
# Each kit cell is compared in all four orientations that keep the boundary (R0, MX, MY, R180),
# so a mirrored copy is caught too.
# Prints  XOR_KIT <cell> compared=<N> equal=<K> [skipped=<S>] nearest=<kit cell> xor_area=<um2> [equal_to=a,b]
#    or   XOR_KIT <cell> ERROR <why>
# Exit 0 when no kit cell is equal, 1 when one is, 2 on an error or when nothing was compared (no kit cell has
# the cell's size: a check that compared nothing proves nothing).
import os, sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]
g = globals()
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
KITGDS = pdk.root("flow/xor_kit.py") + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"   # no $PDK_ROOT: one line, exit 2

def fail(msg):
    print("XOR_KIT %s ERROR %s" % (cell, msg)); sys.exit(2)

def boundary(ly, c, layers):
    for (l, d) in layers:
        li = ly.find_layer(l, d)
        if li is not None:
            r = db.Region(c.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    return None

def regions(ly, c):
    out = []
    for (l, d) in LAYERS:
        li = ly.find_layer(l, d)
        out.append(db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    return out

if not os.path.isfile(gds_in):
    fail("no GDS %s" % gds_in)
def read(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:              # a cut or garbled GDS is no answer (exit 1 would mean "equal")
        fail("cannot read %s: %s" % (path, str(e).split("\n")[0]))
    return ly


ours = read(gds_in)
me = ours.cell(cell)
if me is None:
    fail("no cell %s in %s" % (cell, gds_in))
kit = read(KITGDS)
if kit.dbu != ours.dbu:
    fail("dbu differs")
mb = boundary(ours, me, [(235, 4), (81, 4)])
if mb is None:
    fail("no boundary 235/4 or 81/4")
mine = [r.moved(-mb.left, -mb.bottom) for r in regions(ours, me)]
if all(r.is_empty() for r in mine):
    fail("no shapes on the compared layers")
W, H = mb.width(), mb.height()
orients = [db.Trans(0, False, 0, 0),          # R0
           db.Trans(0, True, 0, H),           # MX: mirror about X, back into the box
           db.Trans(2, True, W, 0),           # MY: mirror about Y
           db.Trans(2, False, W, H)]          # R180
compared = skipped = 0
equal = []
nearest, best = None, None
for kc in kit.each_cell():
    if not kc.name.startswith("sky130_fd_sc_hd__"):
        continue
    kb = boundary(kit, kc, [(236, 0), (81, 4)])
    if kb is None or kb.width() != W or kb.height() != H:
        skipped += 1
        continue
    compared += 1
    theirs = [r.moved(-kb.left, -kb.bottom) for r in regions(kit, kc)]
    for t in orients:
        area = sum((a ^ b.transformed(t)).area() for a, b in zip(mine, theirs))
        if best is None or area < best:
            best, nearest = area, kc.name
        if area == 0:
            equal.append(kc.name)
            break
if compared == 0:
    fail("compared=0 skipped=%d: no kit cell of width %.2f x %.2f um, nothing was compared" % (skipped, W * ours.dbu, H * ours.dbu))
msg = "XOR_KIT %s compared=%d equal=%d skipped=%d nearest=%s xor_area=%.4f" % (
    cell, compared, len(equal), skipped, nearest, best * ours.dbu ** 2)
if equal:
    msg += " equal_to=" + ",".join(equal)
print(msg)
sys.exit(1 if equal else 0)
