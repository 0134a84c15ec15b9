# tests/implant_damage.py -- psdm pulled back from the pfet diffusion: a damaged copy just past the kit's rule
# n/psdm.5a (diffusion enclosed by its implant by 0.125 um) that DRC must fail, and its twin exactly at the rule that
# must pass.  KLayout Python:
#
#   klayout -b -r tests/implant_damage.py -rd cell=CELL -rd gds=build/gds/CELL.gds -rd out=DIR
#
# The lower edge of the psdm over the pfet row is raised so that it encloses the lowest pfet diffusion edge by
#   psdm_past.gds    0.120 um (one 5 nm grid step inside the rule's 0.125)   -> DRC must fail
#   psdm_inside.gds  0.125 um (the rule exactly)                             -> DRC must pass
# Each copy carries, as a text on no drawn layer (0/0), the line that says it is a deliberate test fault or its twin.
# Prints  IMPLANT <cell> OK psdm bottom <y0> -> <y_past> / <y_inside> um  or  IMPLANT <cell> ERROR <why>; exit 0 / 2.
import os, sys
import klayout.db as db

RULE = 0.125          # n/psdm.5a: enclosure of diffusion by nsdm/psdm (the kit's design rules, periphery rules)
GRID = 0.005
PSDM, DIFF = (94, 20), (65, 20)


def error(msg):
    print("IMPLANT %s ERROR %s" % (cell, msg))
    sys.exit(2)


def layout():
    if not os.path.isfile(gds):
        error("cannot read %s" % gds)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        error("no cell %s in %s" % (cell, gds))
    c.flatten(True)
    return ly, c


def region(ly, c, ld):
    li = ly.find_layer(*ld)
    return db.Region(c.begin_shapes_rec(li)).merged() if li is not None else db.Region()


base, base_cell = layout()          # kept open: a region read from a layout is empty once that layout is gone
psdm = region(base, base_cell, PSDM)
pdiff = region(base, base_cell, DIFF) & psdm
if psdm.is_empty() or pdiff.is_empty():
    error("no psdm over diffusion in %s" % gds)
if psdm.count() != 1:
    error("%d psdm polygons: the pull-back is written for one psdm over the pfet row" % psdm.count())
box = psdm.bbox()
y_diff = pdiff.bbox().bottom
os.makedirs(out, exist_ok=True)
done = []
for name, enc, what in (("psdm_past", RULE - GRID, "DELIBERATE TEST FAULT (tests/implant_damage.py): psdm encloses the "
                         "pfet diffusion by %.3f um, one grid step inside n/psdm.5a" % (RULE - GRID)),
                        ("psdm_inside", RULE, "test twin (tests/implant_damage.py): psdm encloses the pfet diffusion by "
                         "%.3f um, n/psdm.5a exactly: must pass" % RULE)):
    ly, c = layout()
    li = ly.layer(*PSDM)
    y_new = y_diff - int(round(enc / ly.dbu))
    if y_new <= box.bottom:
        error("psdm already encloses the diffusion by only %.3f um" % ((y_diff - box.bottom) * ly.dbu))
    c.shapes(li).clear()
    c.shapes(li).insert(psdm - db.Region(db.Box(box.left, box.bottom, box.right, y_new)))
    c.shapes(ly.layer(0, 0)).insert(db.Text(what, db.Trans(box.left, box.top)))
    path = os.path.join(out, name + ".gds")
    ly.write(path)
    # the copy as written must enclose the pfet diffusion by exactly enc: a check under enc + 1 dbu flags it, at enc not
    back = db.Layout()
    back.read(path)
    bc = back.cell(cell)
    new = region(back, bc, PSDM)
    d = int(round(enc / back.dbu))
    if new.is_empty() or new.enclosing_check(pdiff, d + 1).is_empty() or not new.enclosing_check(pdiff, d).is_empty():
        error("%s: psdm does not enclose the pfet diffusion by %.3f um as written" % (path, enc))
    done.append("%.3f" % (y_new * ly.dbu))
print("IMPLANT %s OK psdm bottom %.3f -> %s um (diffusion at %.3f; each copy read back and measured)"
      % (cell, box.bottom * base.dbu, " / ".join(done), y_diff * base.dbu))
