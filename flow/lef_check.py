# flow/lef_check.py -- LEF abstract vs. GDS layout (KLayout Python); part (b) of flow/lef_check.sh.
#
#   klayout -b -r flow/lef_check.py -rd cell=CELL [-rd lef=lef/CELL.lef] [-rd gds=build/gds/CELL.gds]
#                                   [-rd cdl=cdl/CELL.cdl]
#
# Hand-parses the LEF (MACRO, SIZE, SITE, RECT lines under PIN/PORT/LAYER) and checks:
#   - MACRO CELL exists, SITE unithd, SIZE equals the GDS boundary (235/4 or 81/4);
#   - every pin RECT lies inside the merged GDS shapes of its layer: li1 67/20, mcon 67/44, met1 68/20, nwell 64/20
#     (a pwell RECT is not checked: there is no drawn pwell layer; any other layer is an error);
#   - every li1/mcon/met1 pin RECT sits on the net that carries the GDS label of the same name
#     (labels 67/5 on li1, 68/5 on met1; nets connected li1-mcon-met1);
#   - every li1, mcon and met1 shape of the GDS lies under a PIN port RECT or an OBS RECT of the LEF on the same
#     layer (a conductor the abstract leaves out is one a block router draws over: a short in the block; an mcon
#     left out is one the router puts its own via cut against);
#   - the LEF pin names equal the CDL .subckt ports (a CDL that cannot be read is a failure).
# Prints  LEFGDS <cell> PASS   or   LEFGDS <cell> FAIL <first reasons>.  Exit 0 / 1.
import os, re, sys
import klayout.db as db

g = globals()
lef_in = g.get("lef") or "lef/%s.lef" % cell
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
cdl_in = g.get("cdl") or "cdl/%s.cdl" % cell
errors = []

def done():
    if errors:
        print("LEFGDS %s FAIL %s" % (cell, "; ".join(errors[:4]) + (" (+%d more)" % (len(errors) - 4) if len(errors) > 4 else "")))
        sys.exit(1)
    print("LEFGDS %s PASS" % cell)
    sys.exit(0)

for f in (lef_in, gds_in, cdl_in):
    if not os.path.isfile(f):
        errors.append("cannot read %s" % f); done()

# ---- LEF hand parser: only what is needed -------------------------------------------------
macro = None; size = None; site = None
pins = {}                 # name -> list of (layer, DBox)
obs = []                  # list of (layer, DBox)
state = []                # stack: MACRO / PIN / PORT / OBS
layer = None
for raw in open(lef_in):
    t = raw.split("#")[0].replace(";", " ; ").split()
    if not t:
        continue
    k = t[0]
    if k == "MACRO":
        state = ["MACRO"]; in_macro = (t[1] == cell); macro = macro or (t[1] if in_macro else None)
        continue
    if not state or macro is None or not in_macro:
        continue
    if k == "SIZE" and state == ["MACRO"]:
        size = (float(t[1]), float(t[3]))
    elif k == "SITE" and state == ["MACRO"]:
        site = t[1]
    elif k == "PIN":
        state = ["MACRO", "PIN"]; pin = t[1]; pins.setdefault(pin, [])
    elif k == "PORT":
        state = ["MACRO", "PIN", "PORT"]; layer = None
    elif k == "OBS":
        state = ["MACRO", "OBS"]
    elif k == "LAYER" and state[-1] in ("PORT", "OBS"):
        layer = t[1]
    elif k == "RECT" and state[-1] in ("PORT", "OBS"):
        x1, y1, x2, y2 = map(float, t[1:5])
        (pins[pin] if state[-1] == "PORT" else obs).append((layer, db.DBox(x1, y1, x2, y2)))
    elif k in ("POLYGON", "PATH") and state[-1] in ("PORT", "OBS"):
        errors.append("%s: %s not supported by this check" % ("pin " + pin if state[-1] == "PORT" else "OBS", k))
    elif k == "END":
        if len(t) > 1 and t[1] == cell:
            state = []; in_macro = False
        elif len(t) > 1 and state[-1] == "PIN":
            state = ["MACRO"]
        elif state[-1] in ("PORT", "OBS"):
            state.pop()
if macro is None:
    errors.append("no MACRO %s in %s" % (cell, lef_in)); done()
if site != "unithd":
    errors.append("SITE is %s, not unithd" % site)
if not pins:
    errors.append("no PIN")

# ---- GDS ----------------------------------------------------------------------------------
ly = db.Layout(); ly.read(gds_in)
top = ly.cell(cell)
if top is None:
    errors.append("no cell %s in %s" % (cell, gds_in)); done()
def reg(l, d):
    li = ly.find_layer(l, d)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()
bnd = reg(235, 4)
if bnd.is_empty():
    bnd = reg(81, 4)
if bnd.is_empty():
    errors.append("no boundary 235/4 or 81/4 in GDS")
else:
    b = bnd.bbox().to_dtype(ly.dbu)
    if size is None or abs(b.width() - size[0]) > 1e-6 or abs(b.height() - size[1]) > 1e-6 or b.left != 0 or b.bottom != 0:
        errors.append("LEF SIZE %s vs GDS boundary %s" % (size, b))

# nets: li1 - mcon - met1, labels 67/5 and 68/5
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
L = {}
for nm, ld in (("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20))):
    L[nm] = l2n.make_layer(ly.layer(*ld), nm)
Tli = l2n.make_text_layer(ly.layer(67, 5), "li1_lbl")
Tm1 = l2n.make_text_layer(ly.layer(68, 5), "met1_lbl")
l2n.connect(L["li1"]); l2n.connect(L["met1"]); l2n.connect(L["mcon"])
l2n.connect(L["li1"], L["mcon"]); l2n.connect(L["mcon"], L["met1"])
l2n.connect(L["li1"], Tli); l2n.connect(L["met1"], Tm1)
l2n.extract_netlist()

shapes = {"li1": reg(67, 20), "mcon": reg(67, 44), "met1": reg(68, 20), "nwell": reg(64, 20)}
for p, rects in sorted(pins.items()):
    if not rects:
        errors.append("pin %s has no RECT" % p)
    for (lay, r) in rects:
        if lay == "pwell":
            continue
        if lay not in shapes:
            errors.append("pin %s on unchecked layer %s" % (p, lay)); continue
        ir = db.Region(r.to_itype(ly.dbu))
        if not (ir - shapes[lay]).is_empty():
            errors.append("pin %s RECT %s not inside GDS %s" % (p, r, lay)); continue
        if lay in ("li1", "mcon", "met1"):
            net = l2n.probe_net(L[lay], r.center())
            nname = net.expanded_name() if net is not None else None
            if nname != p:
                errors.append("pin %s RECT %s is on net %s" % (p, r, nname))

# every conductor of the layout is in the abstract: li1 and met1 of the GDS minus the LEF's PIN and OBS rects
for lay in ("li1", "mcon", "met1"):
    lef_cover = db.Region([r.to_itype(ly.dbu) for rects in list(pins.values()) + [obs] for (l, r) in rects if l == lay])
    bare = (shapes[lay] - lef_cover).merged()
    for b in list(bare.each())[:2]:
        errors.append("GDS %s at %s is under no PIN or OBS RECT" % (lay, b.bbox().to_dtype(ly.dbu)))
    if bare.count() > 2:
        errors.append("GDS %s: %d more pieces under no PIN or OBS RECT" % (lay, bare.count() - 2))

# pins = CDL ports
txt = re.sub(r"\n\+", " ", open(cdl_in).read())
m = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), txt, re.M | re.I)
if not m:
    errors.append("no .subckt %s in %s" % (cell, cdl_in))
else:
    ports = {x for x in m.group(1).split() if "=" not in x}
    if ports != set(pins):
        errors.append("LEF pins %s != CDL ports %s" % (sorted(pins), sorted(ports)))
done()
