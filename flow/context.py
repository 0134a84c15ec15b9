# flow/context.py -- place a cell in the context it will see in a placed row (KLayout Python).
#
#   klayout -b -r flow/context.py -rd cell=CELL [-rd gds=build/gds/CELL.gds] [-rd out=build/ctx]
#
# Writes  OUT/CELL_tap.gds    top CELL_tap   : tapvpwrvgnd_1 | CELL | tapvpwrvgnd_1
#         OUT/CELL_array.gds  top CELL_array : 2 rows, each  tap inv_1 CELL CELL CELL inv_1 tap
#                                              (wide cells: a tap between copies, as a placer would);
#                                              row 0 R0 at y=0, row 1 flipped FS (mirror about X, at y=2*2.72)
#                                              so that the two rows share the VPWR rail and the nwell.
#
#   klayout -b -r flow/context.py -rd cells="C1 C2 ..." [-rd gds_dir=build/gds] [-rd out=build/ctx]
#                                 [-rd notaps=1] [-rd gap=<um>] [-rd min_row=<um>] [-rd reach=<um>]
#
# Writes  OUT/all_array.gds   top all_array  : every cell of the library in two abutted rows,
#                                              row 0 R0:  tap inv_1 C1 C2 ... Cn inv_1 tap
#                                              row 1 FS:  tap inv_1 Cn ... C2 C1 inv_1 tap (reverse order:
#                                              other neighbours), taps inserted between cells so that no
#                                              point of a row is more than TAP_REACH from a tap.
#         Damaged copies for the tests: notaps=1 leaves every tap out (nwell.4 / LU.2 / LU.3 must
#         fire); gap=G shifts everything right of the first cell of row 0 by G um (a slit in the rails).
#         min_row=L repeats the cell list until a row holds L um of cells (to exercise the tap insertion);
#         reach=R spaces the taps for R um instead of TAP_REACH (a large R = taps at the row ends only).
# Kit cells (sky130_fd_sc_hd__tapvpwrvgnd_1, __inv_1) are read from the kit GDS under $PDK_ROOT at run time.
# Cell widths come from the boundary layer: ours 235/4 (prBoundary) or 81/4 (areaid.standardc),
# kit 236/0 or 81/4 -- never from the bbox (nwell and rails overhang the boundary).
# Prints  CONTEXT <cell> OK <width_um>   or   CONTEXT <cell> FAIL <why>;  exit 1 on failure.
import os, sys
import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pdk

H = 2.72
SITE = 0.46
KITGDS = pdk.root("flow/context.py") + "/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"   # no $PDK_ROOT: one line, exit 2
TAP, INV = "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__inv_1"
g = globals()
all_cells = (g.get("cells") or "").split()
if all_cells:
    cell = "all_array"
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

# A placer keeps every diffusion within 15 um of a tap (LU.2/LU.3); TAP_REACH leaves margin for the
# tap diffusion sitting inside its cell (LU: "distance to tap must be < 15.0 um").
TAP_REACH = 14.0

def cell_width(ly, c, layers):
    """width of cell c from its boundary layer, checked as (0,0)-(W,H) on the unithd grid."""
    bx = boundary(ly, c, layers)
    if bx is None:
        fail("%s: no boundary %s" % (c.name, layers))
    if abs(bx.left) > 1e-6 or abs(bx.bottom) > 1e-6 or abs(bx.top - H) > 1e-6:
        fail("%s: boundary %s is not (0,0)-(W,%.2f)" % (c.name, bx, H))
    if abs(bx.right / SITE - round(bx.right / SITE)) > 1e-6:
        fail("%s: width %.3f is not a multiple of %.2f" % (c.name, bx.right, SITE))
    return bx.right

def build_all():
    """the all-cell abutment array (see the header)."""
    gds_dir = g.get("gds_dir") or "build/gds"
    notaps = g.get("notaps") == "1"
    gap = float(g.get("gap") or 0.0)
    reach = float(g.get("reach") or TAP_REACH)
    min_row = float(g.get("min_row") or 0.0)
    kit = db.Layout(); kit.read(KITGDS)
    out_ly = db.Layout(); out_ly.dbu = 0.001
    if abs(kit.dbu - 0.001) > 1e-12:
        fail("dbu is not 0.001 um")
    widths = {}
    for n in dict.fromkeys(all_cells):
        f = os.path.join(gds_dir, n + ".gds")
        if not os.path.isfile(f):
            fail("no GDS %s" % f)
        if kit.cell(n) is not None:
            fail("cell name %s clashes with a kit cell" % n)
        src = db.Layout(); src.read(f)
        if abs(src.dbu - 0.001) > 1e-12:
            fail("%s: dbu is not 0.001 um" % f)
        widths[n] = cell_width(out_ly, copy_cell(out_ly, src, n), [(235, 4), (81, 4)])
    for n in (TAP, INV):
        widths[n] = cell_width(out_ly, copy_cell(out_ly, kit, n), [(236, 0), (81, 4)])
    top = out_ly.create_cell("all_array")
    taps = 0
    row_cells = list(all_cells)
    while sum(widths[n] for n in row_cells) < min_row:
        row_cells += all_cells
    for r, (names, flip) in enumerate((([INV] + row_cells + [INV], False),
                                       ([INV] + row_cells[::-1] + [INV], True))):
        seq, seg = [TAP], 0.0
        for n in names:
            if widths[n] > 2 * reach:
                fail("%s is %.2f um wide: wider than two tap reaches (%.0f um), it needs taps of its own"
                     % (n, widths[n], 2 * reach))
            if seg + widths[n] > 2 * reach:
                seq.append(TAP); seg = 0.0
            seq.append(n); seg += widths[n]
        seq.append(TAP)
        if notaps:
            seq = [n for n in seq if n != TAP]
        taps += seq.count(TAP)
        x = 0.0
        for i, n in enumerate(seq):
            t = db.DCplxTrans(1, 0, flip, x, 2 * H if flip else 0.0)
            top.insert(db.DCellInstArray(out_ly.cell(n).cell_index(), t))
            x += widths[n]
            if r == 0 and gap and n in all_cells and n == all_cells[0]:
                x += gap
    os.makedirs(outdir, exist_ok=True)
    opt = db.SaveLayoutOptions(); opt.format = "GDS2"
    opt.add_cell(top.cell_index())
    dst = os.path.join(outdir, "all_array.gds")
    out_ly.write(dst + ".tmp", opt)
    os.replace(dst + ".tmp", dst)
    print("CONTEXT all_array OK cells=%d placed=%d taps=%d row=%.2fum%s%s%s" % (
        len(set(all_cells)), 2 * len(row_cells), taps, x, " (damaged: no taps)" if notaps else "",
        " (damaged: %.3f um gap)" % gap if gap else "", " (taps for a %.0f um reach)" % reach if g.get("reach") else ""))
    sys.exit(0)

if all_cells:
    build_all()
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
if 2 * 1.38 + 3 * W <= 2 * TAP_REACH:
    r = [TAP, INV, cell, cell, cell, INV, TAP]
else:
    r = [TAP, INV, cell, TAP, cell, TAP, cell, INV, TAP]
write(cell + "_array", [(r, False), (r, True)])
print("CONTEXT %s OK %.2f" % (cell, W))
