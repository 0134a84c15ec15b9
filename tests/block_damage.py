# tests/block_damage.py -- damaged copies of a block's merged GDS, each of which one sign-off check must fail.
#
#   klayout -b -r tests/block_damage.py -rd gds=.../6_final.gds -rd def=.../6_final.def -rd top=rebank_regfile
#           -rd out=DIR [-rd cells="rebank_inv_1 rebank_inv_2 ..."] [-rd deck=sky130A_mr.drc] [-rd only=spacing|netcut]
#
# Writes into DIR (top cell unchanged):
#   spacing.gds  one Rebank cell's definition (the first of CELLS where a place is found) gets a new li1 box (else
#                met1) one grid step closer to an existing shape of the layer than the kit's spacing rule (li.3,
#                m1.2), as wide and as large as the kit's width and area rules ask, so that the only new fault is
#                that spacing, in every instance of the cell            -> Magic and KLayout DRC must fail it
#   netcut.gds   the longest met2 wire segment of the top cell (a routed segment of the DEF, not a cell's shape) on
#                a net that reaches a Rebank cell's pin removed           -> LVS must fail it
# The rule values and the grid come from the kit's KLayout deck (DECK, default the sky130A deck under $PDK_ROOT),
# not from this script.  Each fault is checked here before it is written: in the flattened block (the box in every
# instance of the cell), no box touches a shape of its layer, at least one is nearer than the rule to one, none is
# nearer than one grid step under it, and the block had no such violation before; the net cut leaves the segment's
# middle under no met2 at all (else the next segment is tried).
# Prints  DAMAGE <top> OK <what was done>  per copy, or  DAMAGE <top> FAIL <why>;  exit 0 / 1.
import os, re, sys
import klayout.db as db

g = globals()
top_name = g.get("top") or "rebank_regfile"
outdir = g.get("out")
cells = (g.get("cells") or "rebank_inv_1 rebank_inv_2 rebank_plat_1 rebank_plat_2 rebank_dpgen_1 rebank_dpgen_2 "
         "rebank_detff_1 rebank_detff_2").split()
deck = g.get("deck") or os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
only = (g.get("only") or "spacing netcut").split()
LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}
RULES = {"li1": ("li.1", "li.3", "li.6"), "met1": ("m1.1", "m1.2", "m1.6")}   # width, spacing, area


def fail(msg):
    print("DAMAGE %s FAIL %s" % (top_name, msg))
    sys.exit(1)


for k, v in (("gds", g.get("gds")), ("def", g.get("def")), ("deck", deck)):
    if not v or not os.path.isfile(v):
        fail("cannot read the %s '%s'" % (k, v or ""))
if not outdir:
    fail("no -rd out=DIR")
os.makedirs(outdir, exist_ok=True)
deck_text = open(deck).read()


def rule(name):
    """the value of rule NAME in the deck: the last number of the call whose result is output as NAME"""
    m = re.search(r"\(([^()]*)\)\.output\(\"%s\"" % re.escape(name), deck_text)
    nums = re.findall(r"\d*\.\d+|\d+", m.group(1)) if m else []
    if not nums:
        fail("no rule %s in %s" % (name, deck))
    return float(nums[-1])


def load():
    ly = db.Layout()
    ly.read(g["gds"])
    top = ly.cell(top_name)
    if top is None:
        fail("no cell %s in %s" % (top_name, g["gds"]))
    return ly, top


def flat(ly, top, layer):
    li = ly.find_layer(*layer)
    return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


# ---- spacing: a box one grid step under the spacing rule, in one Rebank cell ------------------------------------
def spacing():
    m = re.search(r"\.ongrid\(([\d.]+)\)", deck_text)
    if not m:
        fail("no ongrid() check in %s to take the grid from" % deck)
    ly, top = load()
    grid = int(round(float(m.group(1)) / ly.dbu))
    for cname in cells:
        cell = ly.cell(cname)
        if cell is None or not any(True for _ in top.each_inst() if _.cell_index == cell.cell_index()):
            continue
        bnd = ly.find_layer(235, 4)
        outline = db.Region(cell.shapes(bnd)) if bnd is not None else db.Region()
        if outline.is_empty():
            continue
        for lname in ("li1", "met1"):
            wname, sname, aname = RULES[lname]
            width, space, area = (int(round(rule(n) / ly.dbu)) if n != aname else rule(n) / ly.dbu ** 2
                                  for n in (wname, sname, aname))
            gap = space - grid
            # a box `width` wide and long enough for the area rule, rounded up to the grid, plus one step
            length = int(-(-area // width))
            length = -(-length // grid) * grid + grid
            li = ly.find_layer(*LAYERS[lname])
            if li is None:
                continue
            before = flat(ly, top, LAYERS[lname])
            if not before.space_check(space).is_empty():
                fail("the block has %s spacing violations before any damage" % lname)
            own = db.Region(cell.begin_shapes_rec(li)).merged()
            polys = sorted(own.each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
            tmp = ly.layer(1000, 0)
            for p in polys:
                for b in db.Region(p).decompose_convex().each():
                    b = b.bbox()
                    for d in ("r", "l", "u", "d"):
                        lo, hi = (b.bottom, b.top) if d in "rl" else (b.left, b.right)
                        # slide along the facing edge in steps of ten grid steps, with at least `width` facing it
                        for at in range(lo - length + width, hi - width + 1, 10 * grid):
                            if d in "rl":
                                x0 = b.right + gap if d == "r" else b.left - gap - width
                                new = db.Box(x0, at, x0 + width, at + length)
                            else:
                                y0 = b.top + gap if d == "u" else b.bottom - gap - width
                                new = db.Box(at, y0, at + length, y0 + width)
                            if not (db.Region(new) - outline).is_empty():
                                continue                      # the box stays inside the cell's outline
                            cell.shapes(tmp).insert(new)
                            placed = db.Region(top.begin_shapes_rec(tmp)).merged()   # a copy: evaluated now
                            cell.shapes(tmp).clear()
                            if placed.is_empty() or not before.interacting(placed).is_empty():
                                continue                      # touches or overlaps a shape: a short, no spacing
                            viol = (before + placed).space_check(space)
                            dists = [e.distance() for e in viol.each()]
                            if not dists or min(dists) != gap:
                                continue                      # too far from everything, or nearer than one step
                            cell.shapes(li).insert(new)
                            ly.delete_layer(tmp)
                            ly.write(os.path.join(outdir, "spacing.gds"))
                            return ("spacing: %s box %s in %s (%d instances), %.3f um from a %s shape (%s %.3f um)"
                                    % (lname, new.to_dtype(ly.dbu), cname, placed.count(), gap * ly.dbu, lname,
                                       sname, space * ly.dbu))
            cell.shapes(tmp).clear()
    fail("no place for a spacing fault in any of %s" % " ".join(cells))


# ---- netcut: one routed met2 segment of a net that reaches a Rebank pin --------------------------------------------
def def_nets(path):
    """(components {name: master}, nets [(name, [(inst, pin)], [(layer, (x1, y1), (x2, y2))]])) of a DEF"""
    text = open(path).read()
    comps, nets = {}, []
    sec = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    for m in re.finditer(r"^\s*-\s+(\S+)\s+(\S+)", sec.group(1) if sec else "", re.M):
        comps[m.group(1)] = m.group(2)
    sec = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    for st in (sec.group(1) if sec else "").split(";"):
        t = st.split()
        if len(t) < 2 or t[0] != "-":
            continue
        name, conns, segs, i = t[1], [], [], 2
        while i < len(t) and t[i] == "(":
            conns.append((t[i + 1], t[i + 2]))
            i = t.index(")", i) + 1
        while i < len(t):                      # each `ROUTED|NEW layer [TAPER ...] ( x y [e] ) ( x y [e] ) ...`
            if t[i] in ("ROUTED", "NEW") and i + 1 < len(t):
                layer, i, pts = t[i + 1], i + 2, []
                while i < len(t) and t[i] not in ("(", "NEW", "+", "ROUTED"):
                    i += 1                     # TAPER, TAPERRULE x, STYLE n, MASK n
                while i < len(t) and t[i] == "(":
                    j = t.index(")", i)
                    xy = t[i + 1:j]
                    if xy[0] == "RECT":
                        break
                    x = pts[-1][0] if xy[0] == "*" else int(xy[0])
                    y = pts[-1][1] if xy[1] == "*" else int(xy[1])
                    pts.append((x, y))
                    i = j + 1
                    if i < len(t) and t[i] not in ("(", "NEW", "+", "ROUTED"):
                        break                  # a via or RECT ends the wire
                segs += [(layer, a, b) for a, b in zip(pts, pts[1:]) if a != b]
            else:
                i += 1
        nets.append((name.replace("\\", ""), conns, segs))
    return comps, nets


def netcut():
    ly, top = load()
    comps, nets = def_nets(g["def"])
    if not comps or not nets:
        fail("no COMPONENTS or NETS in %s" % g["def"])
    cands = []
    for name, conns, segs in nets:
        rebank = ["%s/%s" % c for c in conns if comps.get(c[0], "").startswith("rebank_")]
        if not rebank:
            continue
        for layer, a, b in segs:
            if layer == "met2":
                cands.append((-(abs(a[0] - b[0]) + abs(a[1] - b[1])), name, a, b, conns))
    li = ly.find_layer(*LAYERS["met2"])
    if not cands or li is None:
        fail("no met2 segment of a net that reaches a Rebank pin in %s" % g["def"])
    for _, name, a, b, conns in sorted(cands):
        ends = {a, b}
        hit = [s for s in top.shapes(li).each()
               if s.is_path() and {(p.x, p.y) for p in s.path.each_point()} == ends]
        if not hit:
            continue
        for s in hit:
            top.shapes(li).erase(s)
        mid = db.Point((a[0] + b[0]) // 2, (a[1] + b[1]) // 2)
        if not flat(ly, top, LAYERS["met2"]).interacting(db.Region(db.Box(mid, mid).enlarged(1, 1))).is_empty():
            ly, top = load()                   # another shape still covers the middle: no cut, try the next one
            li = ly.find_layer(*LAYERS["met2"])
            continue
        ly.write(os.path.join(outdir, "netcut.gds"))
        return ("netcut: met2 segment (%.3f,%.3f)-(%.3f,%.3f) of net %s (%s) removed"
                % (a[0] * ly.dbu, a[1] * ly.dbu, b[0] * ly.dbu, b[1] * ly.dbu, name,
                   " ".join("%s/%s" % c for c in conns)))
    fail("no met2 segment of a Rebank net whose removal leaves a gap (the DEF's wires are not paths of %s)" % g["gds"])


for what in only:
    if what not in ("spacing", "netcut"):
        fail("unknown damage '%s'" % what)
    print("DAMAGE %s OK %s" % (top_name, {"spacing": spacing, "netcut": netcut}[what]()))
