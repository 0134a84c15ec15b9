# flow/drc_fixture.py -- turn one DRC gate fixture (tests/cases/gates/drc/CASE.txt) into a GDS.
#
#   klayout -b -r flow/drc_fixture.py -rd case=tests/cases/gates/drc/CASE.txt -rd out=build/gates/drc
#
# Writes  OUT/CASE.gds, one top cell named CASE (CASE = the fixture's file name without .txt), dbu 0.001.
# Prints  DRC_FIXTURE CASE OK shapes=N expect=<pass|fail RULE ...>
#         DRC_FIXTURE CASE ERROR <why>   (exit 2) on anything it cannot read exactly.
#
# Fixture format (one cell per file; blank lines and lines starting with # are comments):
#   rect LAYER x1 y1 x2 y2     a rectangle, corners in um.  Every coordinate must lie on the
#                              0.005 um manufacturing grid (a typo is an error, never rounded away).
#                              Rectangles on one layer that touch or overlap merge into one shape
#                              (both engines merge), so an L shape is two rects.
#   expect pass                 both engines must report 0 and exit 0
#   expect fail RULE [magic=NAME] [klayout=NAME]
#                              both engines must exit 1 with count >= 1 and report RULE, and only RULE.
#                              RULE is the kit rule name (li.1, li.3, li.6, m1.1, m1.2, m1.4, m1.5, m1.6).
#                              An engine that prints the rule under another name gets it spelled out:
#                              Magic's sky130A.tech calls the met1 rules "met1.N" (reason text
#                              "... (met1.2)"), and the KLayout deck names the m1.4 enclosure distance
#                              "791_m1.4" (its "m1.4" is only "mcon not covered by met1 at all").
#                              The harness (tests/drc_gate.sh) matches Magic by "(NAME)" in the reason text
#                              and KLayout by the exact category name.
#   Exactly one expect line per fixture.
# Layers (the kit's GDS numbers): li1 67/20, mcon 67/44, met1 68/20.
import os, re, sys
import klayout.db as db

LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
GRID_NM = 5

case_path = globals().get("case")
out_dir = globals().get("out", "build/gates/drc")
name = os.path.basename(case_path or "?")
if name.endswith(".txt"):
    name = name[:-4]


def die(msg):
    print("DRC_FIXTURE %s ERROR %s" % (name, msg))
    sys.stdout.flush()
    os._exit(2)       # klayout -b: leave with this code, not via the interpreter's exception path


def um_to_nm(tok, lineno):
    if not re.fullmatch(r"-?\d+(\.\d+)?", tok):
        die("line %d: not a number in um: %r" % (lineno, tok))
    neg = tok.startswith("-")
    ip, _, fp = tok.lstrip("-").partition(".")
    if len(fp) > 3 and fp[3:].strip("0"):
        die("line %d: %s um is finer than 1 nm" % (lineno, tok))
    nm = int(ip) * 1000 + int((fp + "000")[:3])
    nm = -nm if neg else nm
    if nm % GRID_NM:
        die("line %d: %s um is off the %d nm grid" % (lineno, tok, GRID_NM))
    return nm


if not case_path:
    die("no -rd case=FILE")
if not re.fullmatch(r"[A-Za-z0-9_]+", name):
    die("case name %r must be [A-Za-z0-9_]+ (it becomes the GDS top cell)" % name)
try:
    lines = open(case_path).read().splitlines()
except OSError as e:
    die("cannot read %s: %s" % (case_path, e))

rects, expect = [], None
for lineno, raw in enumerate(lines, 1):
    line = raw.strip()
    if not line or line.startswith("#"):
        continue
    tok = line.split()
    if tok[0] == "rect":
        if len(tok) != 6:
            die("line %d: want 'rect LAYER x1 y1 x2 y2'" % lineno)
        if tok[1] not in LAYERS:
            die("line %d: unknown layer %r (known: %s)" % (lineno, tok[1], " ".join(sorted(LAYERS))))
        x1, y1, x2, y2 = (um_to_nm(t, lineno) for t in tok[2:])
        if x2 <= x1 or y2 <= y1:
            die("line %d: empty or reversed rect" % lineno)
        rects.append((tok[1], x1, y1, x2, y2))
    elif tok[0] == "expect":
        if expect is not None:
            die("line %d: second expect line" % lineno)
        ok = (tok[1:] == ["pass"]) or (
            len(tok) >= 3 and tok[1] == "fail"
            and all(re.fullmatch(r"(magic|klayout)=\S+", t) for t in tok[3:]))
        if not ok:
            die("line %d: want 'expect pass' or 'expect fail RULE [magic=NAME] [klayout=NAME]'" % lineno)
        expect = " ".join(tok[1:])
    else:
        die("line %d: unknown keyword %r" % (lineno, tok[0]))
if expect is None:
    die("no expect line")
if not rects:
    die("no rect lines")

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell(name)
for lname, x1, y1, x2, y2 in rects:
    top.shapes(ly.layer(*LAYERS[lname])).insert(db.Box(x1, y1, x2, y2))
os.makedirs(out_dir, exist_ok=True)
gds = os.path.join(out_dir, name + ".gds")
ly.write(gds)
print("DRC_FIXTURE %s OK shapes=%d expect=%s" % (name, len(rects), expect))
