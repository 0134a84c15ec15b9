#!/usr/bin/env python3
"""flow/yosys_map.py -- the Liberty must keep synthesis off the pulse family: one verdict line per run,
`YOSYS_MAP <case> PASS|FAIL <why>`, exit 1 on FAIL, 2 on bad input.

  python3 flow/yosys_map.py dont_use [--lib LIB ...] [--cells-dir cells]
      every cell of the pulse family carries `dont_use : true` in every LIB (default: all lib/rebank__*.lib),
      and every other cell's dont_use is what its spec says (lib_dont_use; the inverters stay usable).  The
      family comes from the specs' lib_class (PULSE_CLASSES), never from cell names; its specs must say
      lib_dont_use = true (flow/liberty.py writes the attribute from it).
  python3 flow/yosys_map.py rebank|kit+rebank [--lib LIB] [--kit-lib KITLIB] [--rtl V] [--top T] [--out DIR]
      Yosys synthesizes the RTL (default tests/cases/yosys_map/flops.v: posedge flops and a level latch, no
      logic) and fails if any Rebank cell (a cell of LIB or of cells/) is in the netlist.
        rebank      LIB alone: read_liberty -lib, synth, dfflibmap -map-only, abc.  Plain dfflibmap stops
                    with "cannot be legalized" when no cell of the Liberty can hold a flop (the state this
                    check wants), so -map-only maps what it can and leaves the rest: each $_DFF_P_ and
                    $_DLATCH_P_ of the RTL must still be there, unmapped.
        kit+rebank  KITLIB (default the kit's sky130_fd_sc_hd__tt_025C_1v80.lib) and LIB read as ORFS reads
                    LIB_FILES (synth_stdcells.tcl, synth.tcl without DFF_LIB_FILE): read_liberty -overwrite
                    -setattr liberty_cell -lib KITLIB LIB, synth, dfflibmap -liberty KITLIB -liberty LIB,
                    opt, setundef -zero, abc -liberty KITLIB -liberty LIB, opt_clean -purge.  No LATCH_MAP_FILE
                    (ORFS's would take the latch to dlxtp_1 first): dfflibmap chooses among every latch of
                    both Liberties.  Every flop and latch must end up on a kit cell.
      No -dont_use is passed anywhere: the verdict rests on what LIB says.  Yosys's log and netlists go to
      DIR (default build/yosys_map/<case>), its temporary files to DIR/tmp.
  python3 flow/yosys_map.py damage no_dont_use|no_dont_use_half_area LIB OUT
      a damaged copy (for the tests): every `dont_use : true;` line removed; _half_area also halves every
      cell's area (the kit+rebank read picks the smallest matching flop, and rebank_detff_1 is not smaller
      than the kit's dfxtp_1 until it meets its area goal, so only this copy can make that case fail today).

What Yosys 0.69 does (measured): dfflibmap and abc (ABC's read_lib) both skip a cell whose Liberty says
`dont_use : true`, with no -dont_use given; without the attribute dfflibmap maps $_DFF_P_ onto rebank_detff_1
when it reads the Rebank Liberty alone, and, with the kit's, whenever rebank_detff_1 is the smaller cell.  A plat
escapes dfflibmap even without the attribute (its PB input is in no latch group); the attribute keeps it from
the resizer.
"""
import argparse, glob, json, os, re, shutil, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_check, measure, pdk

# lib_class of the pulse family: every Rebank latch is a pulse-gated latch (opened by a pulse generator's P/PB,
# not by a clock), every flip-flop holds its own pulse generator (double-edge: the ff group can only name the
# rising edge), a pulse generator is no logic.  A plain latch or flop added to the library is decided here.
PULSE_CLASSES = ("latch", "flipflop", "pulsegen")
LIB = "lib/rebank__tt_027C_1v80.lib"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = "tests/cases/yosys_map/flops.v"
STORAGE = ("$_DFF_P_", "$_DLATCH_P_")        # what the RTL's flops and latch are after synth


class Fail(Exception):
    pass


class Bad(Exception):
    pass


def specs(cells_dir):
    out = {}
    for p in sorted(glob.glob(os.path.join(cells_dir, "*", "*.spec"))):
        c = os.path.basename(os.path.dirname(p))
        if os.path.basename(p) != c + ".spec":
            continue
        out[c] = measure.read_spec(p)
    if not out:
        raise Bad("no cells/*/*.spec under %s" % cells_dir)
    return out


def read_lib(path):
    if not os.path.isfile(path):
        raise Bad("%s is missing" % path)
    try:
        return lib_check.cells_of(lib_check.parse(open(path).read()))
    except ValueError as e:
        raise Bad("%s: %s" % (path, e))


def check_dont_use(a):
    sp = specs(a.cells_dir)
    family = sorted(c for c, s in sp.items() if s.get("lib_class") in PULSE_CLASSES)
    if not family:
        raise Bad("no spec under %s has lib_class %s" % (a.cells_dir, "|".join(PULSE_CLASSES)))
    libs = a.lib or sorted(glob.glob("lib/rebank__*.lib"))
    if not libs:
        raise Bad("no lib/rebank__*.lib")
    bad = []
    for c in family:
        if sp[c].get("lib_dont_use", "false").lower() != "true":
            bad.append("%s (lib_class %s) lacks lib_dont_use = true" % (os.path.join(a.cells_dir, c, c + ".spec"), sp[c]["lib_class"]))
    for lib in libs:
        cells = read_lib(lib)
        for c in sorted(sp):
            want = sp[c].get("lib_dont_use", "false").lower() == "true" or c in family
            if c not in cells:
                bad.append("%s has no cell %s" % (lib, c))
                continue
            has = cells[c].attrs.get("dont_use", "false").lower() == "true"
            if c in family and not has:
                bad.append("%s: %s (lib_class %s) lacks dont_use : true" % (lib, c, sp[c]["lib_class"]))
            elif has != want:
                bad.append("%s: %s has dont_use %s, its spec says lib_dont_use = %s" % (
                    lib, c, "true" if has else "false", sp[c].get("lib_dont_use", "false")))
    if bad:
        raise Fail("%d problem(s): %s" % (len(bad), "; ".join(bad[:4]) + ("; ..." if len(bad) > 4 else "")))
    return "family %s (lib_class %s) dont_use in %d Liberties; %s usable" % (
        " ".join(family), "|".join(PULSE_CLASSES), len(libs),
        " ".join(c for c in sorted(sp) if c not in family and sp[c].get("lib_dont_use", "false").lower() != "true") or "no other cell")


def cell_types(path):
    """{type: count} over every module of a Yosys JSON netlist."""
    d = json.load(open(path))
    n = {}
    for m in d.get("modules", {}).values():
        for c in m.get("cells", {}).values():
            n[c["type"]] = n.get(c["type"], 0) + 1
    return n


def fmt(counts):
    return ", ".join("%d %s" % (n, t) for t, n in sorted(counts.items())) or "none"


def run_map(a):
    case = a.case
    if not shutil.which("yosys"):
        raise Bad("yosys is not on PATH")
    lib = os.path.abspath(a.lib)
    rebank = set(read_lib(lib)) | set(specs(a.cells_dir))
    libs = [lib]
    if case == "kit+rebank":
        kit = a.kit_lib
        if not kit:                     # the kit's Liberty: no $PDK_ROOT is one line, exit 2 (flow/pdk.py)
            kit = pdk.path(KIT_LIB, "flow/yosys_map.py")
        if not os.path.isfile(kit):
            raise Bad("%s is missing" % kit)
        libs = [os.path.abspath(kit), lib]
    rtl = os.path.abspath(a.rtl)
    if not os.path.isfile(rtl):
        raise Bad("%s is missing" % rtl)
    rel = a.out or os.path.join("build", "yosys_map", case)
    out = os.path.abspath(rel)
    os.makedirs(out, exist_ok=True)
    la = " ".join("-liberty %s" % l for l in libs)
    ys = ["read_liberty -overwrite -setattr liberty_cell -lib %s" % " ".join(libs),
          "read_verilog %s" % rtl,
          "synth -top %s -flatten" % a.top,
          "opt -purge",
          "write_json %s/pre.json" % out]
    if case == "rebank":
        ys += ["dfflibmap -map-only %s" % la]
    else:
        ys += ["dfflibmap %s" % la]
    ys += ["opt", "setundef -zero", "abc %s" % la, "opt_clean -purge",
           "write_json %s/post.json" % out, "write_verilog -noattr %s/netlist.v" % out]
    script = os.path.join(out, "map.ys")
    open(script, "w").write("\n".join(ys) + "\n")
    for f in ("pre.json", "post.json"):
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    # yosys-abc's temporary files and Yosys's cache of converted Liberties go to a TMPDIR of this run's own
    # (emptied first): nothing is shared with other runs or users through /tmp
    env = dict(os.environ, TMPDIR=os.path.join(out, "tmp"))
    shutil.rmtree(env["TMPDIR"], ignore_errors=True)
    os.makedirs(env["TMPDIR"])
    log = os.path.join(out, "yosys.log")
    with open(log, "w") as lf:
        r = subprocess.run(["yosys", "-s", script], stdout=lf, stderr=subprocess.STDOUT, env=env, cwd=out)
    if r.returncode != 0:
        err = [l.strip() for l in open(log) if l.startswith("ERROR")]
        raise Fail("yosys exited %d (%s): %s" % (r.returncode, os.path.join(rel, "yosys.log"), err[0] if err else "no ERROR line"))
    pre, post = cell_types(os.path.join(out, "pre.json")), cell_types(os.path.join(out, "post.json"))
    for t in STORAGE:
        if not pre.get(t):
            raise Bad("%s gave no %s after synth (cells: %s): nothing for the check to map" % (a.rtl, t, fmt(pre)))
    ours = {t: n for t, n in post.items() if t in rebank or t.startswith("rebank_")}
    if ours:
        raise Fail("%s in the netlist (%s; storage before mapping: %s)" % (
            fmt(ours), os.path.join(rel, "netlist.v"), fmt({t: pre[t] for t in STORAGE})))
    if case == "rebank":
        left = {t: post.get(t, 0) for t in STORAGE}
        if left != {t: pre[t] for t in STORAGE}:
            raise Fail("storage %s after dfflibmap -map-only, %s before, and no Rebank cell: %s" % (
                fmt(left), fmt({t: pre[t] for t in STORAGE}), fmt(post)))
        return "no Rebank cell; %s left unmapped (no cell of %s takes them)" % (fmt(left), a.lib)
    internal = {t: n for t, n in post.items() if t.startswith("$")}
    if internal:
        raise Fail("unmapped cells left: %s" % fmt(internal))
    return "no Rebank cell: %s" % fmt(post)


def damage(a):
    text = open(a.lib).read()
    new, n = re.subn(r"(?m)^[ \t]*dont_use[ \t]*:[ \t]*\"?true\"?[ \t]*;[ \t]*\n", "", text)
    if n == 0:
        raise Bad("no `dont_use : true;` line in %s" % a.lib)
    what = "%d dont_use lines removed" % n
    if a.kind == "no_dont_use_half_area":
        new, m = re.subn(r"(?m)^([ \t]*area[ \t]*:[ \t]*)([0-9.]+)[ \t]*;",
                         lambda g: "%s%s;" % (g.group(1), "%.4g" % (float(g.group(2)) / 2)), new)
        if m == 0:
            raise Bad("no `area : X;` line in %s" % a.lib)
        what += ", %d areas halved" % m
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    open(a.out + ".tmp", "w").write(new)
    os.replace(a.out + ".tmp", a.out)
    print("DAMAGE %s %s: %s" % (a.kind, a.out, what))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="case", required=True)
    p = sub.add_parser("dont_use")
    p.add_argument("--lib", action="append")
    p.add_argument("--cells-dir", default="cells")
    for case in ("rebank", "kit+rebank"):
        p = sub.add_parser(case)
        p.add_argument("--lib", default=LIB)
        p.add_argument("--kit-lib")
        p.add_argument("--rtl", default=RTL)
        p.add_argument("--top", default="flops")
        p.add_argument("--out")
        p.add_argument("--cells-dir", default="cells")
    p = sub.add_parser("damage")
    p.add_argument("kind", choices=("no_dont_use", "no_dont_use_half_area"))
    p.add_argument("lib")
    p.add_argument("out")
    a = ap.parse_args()
    try:
        if a.case == "damage":
            damage(a)
            return 0
        why = check_dont_use(a) if a.case == "dont_use" else run_map(a)
        print("YOSYS_MAP %s PASS %s" % (a.case, why))
        return 0
    except Fail as e:
        print("YOSYS_MAP %s FAIL %s" % (a.case, e))
        return 1
    except (Bad, OSError, json.JSONDecodeError) as e:
        print("YOSYS_MAP %s FAIL bad input: %s" % (a.case, e))
        return 2


if __name__ == "__main__":
    sys.exit(main())
