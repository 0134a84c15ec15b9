# flow/inner_cut.py -- planted fault: cut an inner node of a cell (a net that is no pin) in its layout.
#
#   klayout -b -r flow/inner_cut.py -rd cell=CELL [-rd gds=build/gds/CELL.gds] [-rd out=build/damage/CELL]
#                                    [-rd at=X,Y[,TYPE]]  (um: cut only the inner net with a shape at that
#                                    point, on the layer of Magic type TYPE if given; Magic's .ext node line
#                                    "a_X_Y#" ... X Y TYPE gives it, X and Y x 0.005 um)
#
# Writes OUT/innercut.gds (top cell CELL, flattened): one unlabelled net that joins two or more device
# terminals is split in two, so that extraction + LVS must report a mismatch.  The script finds the
# nets itself from the layout (KLayout regions, sky130 layers):
#   conductors  source/drain = diff 65/20 minus poly, tap 65/44, poly 66/20, li1 67/20, met1 68/20,
#               met2 69/20, met3 70/20; cuts licon 66/44, mcon 67/44, via 68/44, via2 69/44 join the
#               conductors they overlap; a gate (diff AND poly) makes its poly and the two source/drain
#               pieces it touches device terminals.
#   pin nets    every net under a text on li1/met1/met2 (xx/5, xx/16, xx/20) is a pin net; the others
#               that hold a device terminal are inner nets.
# It tries, in order, on each inner net until the net's terminals fall into two or more nets:
#   (1) every cut on one terminal piece removed (a gate or a source/drain left unconnected),
#   (2) one cut removed,
#   (3) a 0.05 um slit across a shared source/drain between two gates (a series node with no contact).
# The split is re-checked by rebuilding the nets of the damaged layout.
# Prints  INNERCUT <cell> OK <what was cut>   or   INNERCUT <cell> FAIL <why>  (exit 1).
import os, sys
import klayout.db as db

g = globals()
gds_in = g.get("gds") or "build/gds/%s.gds" % cell
outdir = g.get("out") or "build/damage/%s" % cell

def fail(msg):
    print("INNERCUT %s FAIL %s" % (cell, msg)); sys.exit(1)

if not os.path.isfile(gds_in):
    fail("no GDS %s" % gds_in)
ly = db.Layout(); ly.read(gds_in)
top = ly.cell(cell)
if top is None:
    fail("no cell %s in %s" % (cell, gds_in))
top.flatten(True)

def reg(l, d):
    li = ly.find_layer(l, d)
    return db.Region(top.shapes(li)) if li is not None else db.Region()

layers = {k: reg(*ld) for k, ld in {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20)}.items()}
texts = []
for li in ly.layer_indexes():
    inf = ly.get_info(li)
    if inf.layer in (67, 68, 69) and inf.datatype in (5, 16, 20):
        for s in top.shapes(li).each():
            if s.is_text():
                texts.append(({67: "li1", 68: "met1", 69: "met2"}[inf.layer], s.text.trans.disp, s.text_string))
CUTS = (("licon", ("sd", "tap", "poly"), "li1"), ("mcon", ("li1",), "met1"), ("via", ("met1",), "met2"),
        ("via2", ("met2",), "met3"))


def nets(L):
    """(node list, find(), terminal node ids, pin-net roots) of layer dict L."""
    sd = (L["diff"] - L["poly"]).merged()
    cond = {"sd": sd, "tap": L["tap"].merged(), "poly": L["poly"].merged(), "li1": L["li1"].merged(),
            "met1": L["met1"].merged(), "met2": L["met2"].merged(), "met3": L["met3"].merged()}
    nodes, index = [], {}
    for k in sorted(cond):
        index[k] = []
        for p in cond[k].each():
            index[k].append(len(nodes)); nodes.append((k, p))
    parent = list(range(len(nodes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]; i = parent[i]
        return i

    def union(a, b):
        a, b = find(a), find(b)
        if a != b:
            parent[max(a, b)] = min(a, b)
    for cut, lows, up in CUTS:
        for c in L[cut].merged().each():
            cr = db.Region(c)
            hit = [i for k in lows + (up,) for i in index[k] if not (db.Region(nodes[i][1]) & cr).is_empty()]
            for i in hit[1:]:
                union(hit[0], i)
    terms = {}                                   # node -> number of device terminals on it
    for gp in (L["diff"] & L["poly"]).merged().each():
        gr = db.Region(gp)
        for k in ("poly", "sd"):
            for i in index[k]:
                if not db.Region(nodes[i][1]).interacting(gr).is_empty() or \
                        not (db.Region(nodes[i][1]).sized(1) & gr).is_empty():
                    terms[i] = terms.get(i, 0) + 1
    pins = set()
    for lay_name, pt, name in texts:
        for i in index[lay_name]:
            if nodes[i][1].inside(pt):
                pins.add(find(i))
    return nodes, find, terms, pins, index


def inner_nets(L):
    nodes, find, terms, pins, index = nets(L)
    by = {}
    for i in sorted(terms):
        by.setdefault(find(i), []).append(i)
    return nodes, find, {r: ts for r, ts in by.items() if r not in pins and sum(terms[i] for i in ts) >= 2}, index


def split(L, old_terms):
    """True if the terminal pieces old_terms (polygons of the undamaged layout) no longer share one net."""
    nodes, find, terms, pins, index = nets(L)
    roots = set()
    for k, p in enumerate(old_terms):
        pr = db.Region(p)
        owners = {find(i) for i in terms if not (db.Region(nodes[i][1]) & pr).is_empty()}
        roots |= owners if owners else {("gone", k)}
    return len(roots) >= 2


nodes, find, inner, index = inner_nets(layers)
if not inner:
    fail("no inner net with two or more device terminals in the layout")
at = g.get("at")
MAGIC_TYPES = {"ndif": "sd", "pdif": "sd", "ndiff": "sd", "pdiff": "sd", "ndiffusion": "sd", "pdiffusion": "sd",
               "p": "poly", "poly": "poly", "li": "li1", "locali": "li1", "m1": "met1", "metal1": "met1",
               "m2": "met2", "metal2": "met2", "m3": "met3", "metal3": "met3", "nsd": "tap", "psd": "tap"}
if at:                 # only the inner net with a shape of that layer whose lower-left corner region holds the point
    xs, ys, lay = (at.split(",") + [""])[:3]
    x, y = int(round(float(xs) / ly.dbu)), int(round(float(ys) / ly.dbu))
    kind = MAGIC_TYPES.get(lay) if lay else None
    if lay and kind is None:
        fail("unknown Magic layer type %r in at=%s" % (lay, at))
    probe = db.Box(x, y, x + 1, y + 1)
    hit = {r for r in inner for i in range(len(nodes)) if find(i) == r and (kind is None or nodes[i][0] == kind)
           and not (db.Region(nodes[i][1]) & db.Region(probe)).is_empty()}
    if len(hit) != 1:
        fail("the point %s lies on %d inner nets (expected 1)" % (at, len(hit)))
    inner = {r: inner[r] for r in hit}
done = None
for root in sorted(inner, key=lambda r: nodes[r][1].bbox().center().x * 1e6 + nodes[r][1].bbox().center().y):
    ts = inner[root]
    boxes = [nodes[i][1] for i in ts]
    members = [i for i in range(len(nodes)) if find(i) == root]
    # (1) every cut on one terminal piece
    for i in ts:
        pr = db.Region(nodes[i][1])
        on = layers["licon"].merged().overlapping(pr)
        if on.is_empty():
            continue
        L = dict(layers); L["licon"] = layers["licon"].merged() - on
        if split(L, boxes):
            done = (L, "every licon (%d) on the %s piece at %s of an inner net removed"
                    % (on.count(), nodes[i][0], nodes[i][1].bbox().to_dtype(ly.dbu)))
            break
    if done:
        break
    # (2) one cut
    mem = db.Region()
    for i in members:
        mem.insert(nodes[i][1])
    for cut, _, _ in CUTS:
        for c in layers[cut].merged().each():
            cr = db.Region(c)
            if (cr & mem).is_empty():
                continue
            L = dict(layers); L[cut] = layers[cut].merged() - cr
            if split(L, boxes):
                done = (L, "the %s at %s of an inner net removed" % (cut, c.bbox().to_dtype(ly.dbu)))
                break
        if done:
            break
    if done:
        break
    # (3) a slit across a shared source/drain between two gates
    gates = (layers["diff"] & layers["poly"]).merged()
    for i in ts:
        if nodes[i][0] != "sd":
            continue
        b = nodes[i][1].bbox()
        touching = gates.interacting(db.Region(nodes[i][1]).sized(1))
        if touching.count() < 2:
            continue
        w = int(round(0.05 / ly.dbu))
        cx, cy = b.center().x, b.center().y
        for slit in (db.Box(cx - w // 2, b.bottom, cx + w // 2, b.top), db.Box(b.left, cy - w // 2, b.right, cy + w // 2)):
            L = dict(layers); L["diff"] = layers["diff"] - db.Region(slit)
            if split(L, boxes):
                done = (L, "a 0.05 um slit %s across the shared source/drain of an inner net" % slit.to_dtype(ly.dbu))
                break
        if done:
            break
    if done:
        break
if not done:
    fail("no cut splits any of the %d inner nets" % len(inner))
L, what = done
for k, (l, d) in (("licon", (66, 44)), ("mcon", (67, 44)), ("via", (68, 44)), ("via2", (69, 44)), ("diff", (65, 20))):
    if L[k] is not layers[k]:
        li = ly.layer(l, d)
        top.shapes(li).clear()
        top.shapes(li).insert(L[k])
os.makedirs(outdir, exist_ok=True)
ly.write(os.path.join(outdir, "innercut.gds"))
print("INNERCUT %s OK %s (%d inner nets found)" % (cell, what, len(inner)))
