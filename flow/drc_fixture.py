# flow/drc_fixture.py -- turn one DRC gate fixture (tests/cases/gates/drc/CASE.txt) into a GDS.
#
#   klayout -b -r flow/drc_fixture.py -rd cases="tests/cases/gates/drc/CASE.txt ..." -rd out=build/gates/drc
#
# Writes  OUT/CASE.gds for each case (one KLayout start for all: it costs 2.4 s), one top cell named CASE
#         (CASE = the fixture's file name without .txt), dbu 0.001.
# Prints  DRC_FIXTURE CASE OK shapes=N expect=<pass|fail RULE ...>
#         DRC_FIXTURE CASE ERROR <why>   on anything it cannot read exactly (no GDS for that case; exit 2
#                                         after the other cases).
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

case_paths = globals().get("cases", "").split()
out_dir = globals().get("out", "build/gates/drc")


class Bad(Exception):
    pass


def um_to_nm(tok, lineno):
    if not re.fullmatch(r"-?\d+(\.\d+)?", tok):
        raise Bad("line %d: not a number in um: %r" % (lineno, tok))
    neg = tok.startswith("-")
    ip, _, fp = tok.lstrip("-").partition(".")
    if len(fp) > 3 and fp[3:].strip("0"):
        raise Bad("line %d: %s um is finer than 1 nm" % (lineno, tok))
    nm = int(ip) * 1000 + int((fp + "000")[:3])
    nm = -nm if neg else nm
    if nm % GRID_NM:
        raise Bad("line %d: %s um is off the %d nm grid" % (lineno, tok, GRID_NM))
    return nm


def write_case(case_path):
    """one fixture -> OUT/CASE.gds; returns the verdict line's tail"""
    name = os.path.basename(case_path)[:-4] if case_path.endswith(".txt") else os.path.basename(case_path)
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise Bad("case name %r must be [A-Za-z0-9_]+ (it becomes the GDS top cell)" % name)
    try:
        lines = open(case_path).read().splitlines()
    except OSError as e:
        raise Bad("cannot read %s: %s" % (case_path, e))
    rects, expect = [], None
    for lineno, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        tok = line.split()
        if tok[0] == "rect":
            if len(tok) != 6:
                raise Bad("line %d: want 'rect LAYER x1 y1 x2 y2'" % lineno)
            if tok[1] not in LAYERS:
                raise Bad("line %d: unknown layer %r (known: %s)" % (lineno, tok[1], " ".join(sorted(LAYERS))))
            x1, y1, x2, y2 = (um_to_nm(t, lineno) for t in tok[2:])
            if x2 <= x1 or y2 <= y1:
                raise Bad("line %d: empty or reversed rect" % lineno)
            rects.append((tok[1], x1, y1, x2, y2))
        elif tok[0] == "expect":
            if expect is not None:
                raise Bad("line %d: second expect line" % lineno)
            ok = (tok[1:] == ["pass"]) or (
                len(tok) >= 3 and tok[1] == "fail"
                and all(re.fullmatch(r"(magic|klayout)=\S+", t) for t in tok[3:]))
            if not ok:
                raise Bad("line %d: want 'expect pass' or 'expect fail RULE [magic=NAME] [klayout=NAME]'" % lineno)
            expect = " ".join(tok[1:])
        else:
            raise Bad("line %d: unknown keyword %r" % (lineno, tok[0]))
    if expect is None:
        raise Bad("no expect line")
    if not rects:
        raise Bad("no rect lines")
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for lname, x1, y1, x2, y2 in rects:
        top.shapes(ly.layer(*LAYERS[lname])).insert(db.Box(x1, y1, x2, y2))
    os.makedirs(out_dir, exist_ok=True)
    ly.write(os.path.join(out_dir, name + ".gds"))
    return name, "shapes=%d expect=%s" % (len(rects), expect)


errors = 0
if not case_paths:
    print("DRC_FIXTURE - ERROR no -rd cases=FILE...")
    errors += 1
for path in case_paths:
    name = os.path.basename(path)[:-4] if path.endswith(".txt") else os.path.basename(path)
    try:
        gds = os.path.join(out_dir, name + ".gds")
        if os.path.exists(gds):
            os.remove(gds)
        name, what = write_case(path)
        print("DRC_FIXTURE %s OK %s" % (name, what))
    except Bad as e:
        print("DRC_FIXTURE %s ERROR %s" % (name, e))
        errors += 1
sys.stdout.flush()
os._exit(2 if errors else 0)      # klayout -b: leave with this code, not via the interpreter's exception path
