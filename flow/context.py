# flow/context.py -- place a cell in the context it will see in a placed row (KLayout Python).
#
#   klayout -b -r flow/context.py -rd cell=CELL [-rd gds=build/gds/CELL.gds] [-rd out=build/ctx]
#
# Writes  OUT/CELL_tap.gds    top CELL_tap   : tapvpwrvgnd_1 | CELL | tapvpwrvgnd_1
#         OUT/CELL_array.gds  top CELL_array : 2 rows, each  tap inv_1 CELL CELL CELL inv_1 tap
#                                              (wide cells: a tap between copies, as a placer would);
#                                              row 0 R0 at y=0, row 1 flipped FS (mirror about X, at y=2*2.72)
#                                              so that the two rows share the VPWR rail and the nwell.
# Kit cells (sky130_fd_sc_hd__tapvpwrvgnd_1, __inv_1) are read from the kit GDS under $PDK_ROOT at run time.
# Cell widths come from the boundary layer: ours 235/4 (prBoundary) or 81/4 (areaid.standardc),
# kit 236/0 or 81/4 -- never from the bbox (nwell and rails overhang the boundary).
# Prints  CONTEXT <cell> OK <width_um>   or   CONTEXT <cell> FAIL <why>;  exit 1 on failure.
import os, sys
import klayout.db as db

H = 2.72
SITE = 0.46
pdk = os.environ["PDK_ROOT"]
KITGDS = pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP, INV = "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1"
g = globals()
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
outdir = g.get("out") or "build/ctx"

def fail(msg):
    print("CONTEXT %s FAIL %s" % (cell, msg)); sys.exit(1)

def boundary(ly, c, layers):
    """(x0, y0, x1, y1) of the first boundary layer present, in um."""
    for (l, d) in layers:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox().to_dtype(ly.dbu)
    return None

def copy_cell(dst, src_ly, name):
    """copy cell `name` (flattened) from src_ly into layout dst; return the new cell."""
    sc = src_ly.cell(name)
    if sc is None:
        fail("no cell %s in source" % name)
    nc = dst.create_cell(name)
    nc.copy_tree(sc)
    nc.flatten(True)
    return nc

if not os.path.isfile(gds_in):
    fail("no GDS %s" % gds_in)
ours = db.Layout(); ours.read(gds_in)
kit = db.Layout(); kit.read(KITGDS)
for n in (cell,):
    if kit.cell(n) is not None and os.path.abspath(gds_in) != os.path.abspath(KITGDS):
        fail("cell name %s clashes with a kit cell" % n)

out_ly = db.Layout(); out_ly.dbu = 0.001
if abs(ours.dbu - 0.001) > 1e-12 or abs(kit.dbu - 0.001) > 1e-12:
    fail("dbu is not 0.001 um")
c_dut = copy_cell(out_ly, ours, cell)
c_tap = copy_cell(out_ly, kit, TAP)
c_inv = copy_cell(out_ly, kit, INV)

bx = boundary(out_ly, c_dut, [(235, 4), (81, 4), (236, 0)])
if bx is None:
    fail("no boundary 235/4 or 81/4")
if abs(bx.left) > 1e-6 or abs(bx.bottom) > 1e-6 or abs(bx.top - H) > 1e-6:
    fail("boundary %s is not (0,0)-(W,%.2f)" % (bx, H))
W = bx.right
if abs(W / SITE - round(W / SITE)) > 1e-6:
    fail("width %.3f is not a multiple of %.2f" % (W, SITE))
widths = {}
for c in (c_tap, c_inv):
    b = boundary(out_ly, c, [(236, 0), (81, 4)])
    widths[c.name] = b.right
widths[cell] = W

def row(parent, names, flip):
    """abut `names` left to right; flip=True: FS row on top of an R0 row (mirror about X, at y=2H)."""
    x = 0.0
    for n in names:
        t = db.DCplxTrans(1, 0, flip, x, 2 * H if flip else 0.0)
        parent.insert(db.DCellInstArray(out_ly.cell(n).cell_index(), t))
        x += widths[n]
    return x

os.makedirs(outdir, exist_ok=True)
opt = db.SaveLayoutOptions(); opt.format = "GDS2"

def write(top_name, rows):
    tmp = out_ly.create_cell(top_name)
    for (names, flip) in rows:
        row(tmp, names, flip)
    opt.clear_cells(); opt.add_cell(tmp.cell_index())
    dst = os.path.join(outdir, top_name + ".gds")
    out_ly.write(dst + ".tmp", opt)          # atomic: make never sees a half-written GDS
    os.replace(dst + ".tmp", dst)

write(cell + "_tap", [([TAP, cell, TAP], False)])
# A placer keeps every diffusion within 15 um of a tap (LU.2/LU.3): when three abutted copies
# plus the inverters would leave the middle copy farther than that, it puts taps between copies.
TAP_REACH = 14.0
if 2 * 1.38 + 3 * W <= 2 * TAP_REACH:
    r = [TAP, INV, cell, cell, cell, INV, TAP]
else:
    r = [TAP, INV, cell, TAP, cell, TAP, cell, INV, TAP]
write(cell + "_array", [(r, False), (r, True)])
print("CONTEXT %s OK %.2f" % (cell, W))
