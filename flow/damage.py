# flow/damage.py -- planted faults: write damaged copies of a cell, each of which one check must catch.
#
#   klayout -b -r flow/damage.py -rd cell=CELL [-rd gds=build/gds/CELL.gds] [-rd lef=lef/CELL.lef]
#                                [-rd out=build/damage/CELL] [-rd pins="A Y"] [-rd only="swap ..."]
#
# Writes into OUT (top cell keeps the name CELL):
#   spacing.gds    a li1 (else met1) shape extended to 0.10 um from another shape of the layer
#                  (li.3 needs 0.17, m1.2 0.14)                          -> DRC must fail
#   nocontact.gds  the only licon of a poly gate net removed (poly left floating)  -> LVS must fail
#   swap.gds       the texts of pin labels A and Y (or -rd pins="P Q") swapped     -> LVS must fail
#   lefmove.lef    the first RECT of the first li1 signal pin moved by 0.2 um so it is no longer
#                  inside its li1 shape                                         -> LEF check must fail
#   pincover.lef   an OBS RECT on met1 over the whole of the first signal pin, whose own met1 goes to OBS
#                  as well                                                      -> pin access must fail
#   obsdrop.lef    one OBS RECT removed (met1 if the cell has met1 OBS, else li1) whose GDS shape no other
#                  RECT covers                                                  -> LEF check must fail
# Prints  DAMAGE <cell> OK <what was done>   or  DAMAGE <cell> FAIL <why>;  exit 0 / 1.
import os, re, sys
import klayout.db as db

g = globals()
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
lef_in = g.get("lef") or "lef/%s.lef" % cell
outdir = g.get("out") or "build/damage/%s" % cell
swap_pins = (g.get("pins") or "A Y").split()
done = []

def fail(msg):
    print("DAMAGE %s FAIL %s" % (cell, msg)); sys.exit(1)

def load():
    ly = db.Layout(); ly.read(gds_in)
    c = ly.cell(cell)
    if c is None:
        fail("no cell %s in %s" % (cell, gds_in))
    c.flatten(True)
    return ly, c

def reg(ly, c, l, d):
    li = ly.find_layer(l, d)
    return db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()

def save(ly, name):
    ly.write(os.path.join(outdir, name))

os.makedirs(outdir, exist_ok=True)
if not os.path.isfile(gds_in):
    fail("no GDS %s" % gds_in)

# ---- (a) spacing ------------------------------------------------------------------------------
def spacing():
    ly, c = load()
    gap = int(round(0.10 / ly.dbu))
    minw = {(67, 20): 170, (68, 20): 140}
    for (l, d), name in (((67, 20), "li1"), ((68, 20), "met1")):
        shapes = reg(ly, c, l, d).merged()
        polys = list(shapes.each())
        for i, p in enumerate(polys):
            others = shapes - db.Region(p)
            for b in db.Region(p).decompose_convex().each():
                bb = b.bbox()
                if min(bb.width(), bb.height()) < minw[(l, d)]:
                    continue
                # try to grow box bb towards the nearest other shape in each direction
                for dirn in ("r", "l", "u", "d"):
                    far = 3000
                    if dirn == "r":   strip = db.Box(bb.right, bb.bottom, bb.right + far, bb.top)
                    elif dirn == "l": strip = db.Box(bb.left - far, bb.bottom, bb.left, bb.top)
                    elif dirn == "u": strip = db.Box(bb.left, bb.top, bb.right, bb.top + far)
                    else:             strip = db.Box(bb.left, bb.bottom - far, bb.right, bb.bottom)
                    hit = others & db.Region(strip)
                    if hit.is_empty():
                        continue
                    hb = hit.bbox()
                    if dirn == "r":   ext = db.Box(bb.right, bb.bottom, hb.left - gap, bb.top)
                    elif dirn == "l": ext = db.Box(hb.right + gap, bb.bottom, bb.left, bb.top)
                    elif dirn == "u": ext = db.Box(bb.left, bb.top, bb.right, hb.bottom - gap)
                    else:             ext = db.Box(bb.left, hb.top + gap, bb.right, bb.bottom)
                    if ext.empty() or ext.width() <= 0 or ext.height() <= 0:
                        continue
                    new = (shapes + db.Region(ext)).merged()
                    # the fault must be exactly a 0.10 um gap, not a short
                    if new.count() != shapes.count():
                        continue
                    viol = new.space_check(gap + 1)
                    if viol.is_empty():
                        continue
                    c.shapes(ly.layer(l, d)).insert(ext)
                    save(ly, "spacing.gds")
                    return "spacing: %s %s grown to %.2f um from another shape" % (name, ext.to_dtype(ly.dbu), gap * ly.dbu)
    fail("no place found for a spacing fault")

# ---- (b) remove the only contact of a net --------------------------------------------------
def nocontact():
    ly, c = load()
    poly = reg(ly, c, 66, 20).merged()
    lli = ly.find_layer(66, 44)
    if lli is None:
        fail("no licon layer")
    for p in poly.each():
        pr = db.Region(p)
        cuts = [s for s in c.shapes(lli).each() if not (db.Region(s.polygon) & pr).is_empty()]
        if len(cuts) == 1:
            bx = cuts[0].bbox().to_dtype(ly.dbu)
            c.shapes(lli).erase(cuts[0])
            save(ly, "nocontact.gds")
            return "nocontact: the only licon %s of a poly net removed" % bx
    fail("no poly net with a single licon")

# ---- (c) swap two pin labels --------------------------------------------------------------
def swap():
    ly, c = load()
    a, b = swap_pins
    n = {a: 0, b: 0}
    for li in ly.layer_indexes():
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in n:
                n[s.text_string] += 1
                s.text_string = b if s.text_string == a else a
    if not (n[a] and n[b]):
        fail("labels %s/%s not both found (%s)" % (a, b, n))
    save(ly, "swap.gds")
    return "swap: labels %s<->%s swapped (%d+%d texts)" % (a, b, n[a], n[b])

# ---- LEF: move a pin RECT off its shape ----------------------------------------------------
def lef_walk(lines):
    """Each line of a LEF macro as (index, tokens, pin it is in or None, that pin's USE, current LAYER, in OBS)."""
    pin = use = layer = None
    in_obs = False
    for i, s in enumerate(lines):
        t = s.replace(";", " ").split()
        k = t[0] if t else ""
        if k == "PIN":
            pin, use, layer = t[1], None, None
        elif k == "USE" and pin:
            use = t[1]
        elif k == "OBS":
            pin, layer, in_obs = None, None, True
        elif k == "LAYER":
            layer = t[1]
        elif k == "END" and len(t) > 1 and t[1] == pin:
            pin = layer = None
        yield i, t, pin, use, layer, in_obs


def lef_lines():
    if not os.path.isfile(lef_in):
        fail("no LEF %s" % lef_in)
    return open(lef_in).read().split("\n")


def lefmove():
    ly, c = load()
    li1 = reg(ly, c, 67, 20).merged()
    lines = lef_lines()
    for i, t, pin, _, layer, _ in lef_walk(lines):
        if t and t[0] == "RECT" and pin and layer == "li1":
            x1, y1, x2, y2 = map(float, t[1:5])
            for dx, dy in ((0.2, 0), (-0.2, 0), (0, 0.2), (0, -0.2)):
                r = db.DBox(x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                if not (db.Region(r.to_itype(ly.dbu)) - li1).is_empty():
                    lines[i] = re.sub(r"RECT.*", "RECT %.3f %.3f %.3f %.3f ;" % (r.left, r.bottom, r.right, r.top), lines[i])
                    open(os.path.join(outdir, "lefmove.lef"), "w").write("\n".join(lines))
                    return "lefmove: pin %s RECT moved by (%.1f,%.1f) um" % (pin, dx, dy)
    fail("no li1 pin RECT to move off its shape")

# ---- LEF: drop an OBS RECT whose shape nothing else in the LEF covers ------------------------
def obsdrop():
    ly, c = load()
    lines = lef_lines()
    rects = [(i, layer, in_obs, db.DBox(*map(float, t[1:5]))) for i, t, _, _, layer, in_obs in lef_walk(lines) if t and t[0] == "RECT"]
    for want in ("met1", "li1"):
        gds = reg(ly, c, *{"met1": (68, 20), "li1": (67, 20)}[want]).merged()
        for i, lay, in_obs, r in rects:
            if not in_obs or lay != want:
                continue
            rest = db.Region([q.to_itype(ly.dbu) for j, l, _, q in rects if l == want and j != i])
            if not (gds - rest).is_empty():
                open(os.path.join(outdir, "obsdrop.lef"), "w").write("\n".join(lines[:i] + lines[i + 1:]))
                return "obsdrop: OBS %s RECT %s removed" % (want, r)
    fail("no OBS RECT whose shape only it covers")

# ---- LEF: cover a pin with met1 OBS ---------------------------------------------------------
def pincover():
    # A pin's own met1 is where a router lands with no via, whatever OBS lies on it, so it goes into the OBS too:
    # the pin keeps only its li1, all of it under met1 OBS (what a writer that treats pin-net met1 as OBS gives).
    lines = lef_lines()
    target = box = obs_at = None
    moved, keep = [], []
    for i, t, pin, use, layer, _ in lef_walk(lines):
        k = t[0] if t else ""
        if k == "USE" and use == "SIGNAL" and target is None:
            target = pin
        elif k == "OBS":
            obs_at = len(keep) + 1
        if pin is not None and pin == target and k in ("LAYER", "RECT"):
            if k == "RECT":
                r = db.DBox(*map(float, t[1:5]))
                box = r if box is None else box + r
                if layer == "met1":
                    moved.append(r)
            if layer == "met1":
                continue                 # the pin's met1 leaves the PORT
        keep.append(lines[i])
    if box is None:
        fail("no signal pin RECT to cover")
    obs = ["        LAYER met1 ;"] + ["            RECT %.3f %.3f %.3f %.3f ;" % (r.left, r.bottom, r.right, r.top) for r in [box] + moved]
    if obs_at is None:                   # no OBS yet: one just before the macro's END
        obs_at = max(i for i, s in enumerate(keep) if s.strip().startswith("END %s" % cell))
        obs = ["    OBS"] + obs + ["    END"]
    keep[obs_at:obs_at] = obs
    open(os.path.join(outdir, "pincover.lef"), "w").write("\n".join(keep))
    return "pincover: pin %s under an OBS met1 RECT %s%s" % (target, box, " (its %d met1 RECTs moved to OBS)" % len(moved) if moved else "")

# -rd only="swap ..." writes just those (flow/logic_damage.py swaps two inputs this way)
only = (g.get("only") or "spacing nocontact swap lefmove obsdrop pincover").split()
for f in (spacing, nocontact, swap, lefmove, obsdrop, pincover):
    if f.__name__ in only:
        done.append(f())
with open(os.path.join(outdir, "damage.txt"), "w") as fh:
    fh.write("\n".join(done) + "\n")
print("DAMAGE %s OK %s" % (cell, " | ".join(done)))
