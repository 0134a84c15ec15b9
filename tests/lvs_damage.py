#!/usr/bin/env python3
"""tests/lvs_damage.py -- damaged copies of a cell's CDL view that LVS alone must fail, and their twins that must pass.

  python3 tests/lvs_damage.py CELL --cdl cdl/CELL.cdl --spec cells/CELL/CELL.spec \\
                              --netgen-log build/ext/CELL/CELL.netgen.log --out DIR

The list is fixed and the same for every cell (the first device of the CDL view is the one resized):
  w_past_up, w_past_down       the device's W changed so that the W netgen compares moves by 1.05 x the
                               setup's W tolerance, up and down: LVS must fail (property error)
  w_inside_up, w_inside_down   the same by 0.95 x the tolerance: LVS must pass
  l_past_up, ..., l_inside_down   the same for L
  ports_swapped                the first input and the first output exchanged in the .subckt line: LVS must fail
  ports_own                    the .subckt line as the cell declares it, written the same way: LVS must pass
The tolerance is read from the netgen setup in use, the file that the cell's own LVS run read (its netgen log
names it: "Reading setup file ..."): the block of the setup that lists the device's model gives its
`tolerance {w ..} {l ..}` and whether parallel devices merge with their W added (`parallel enable`,
`parallel {w add}`); then the W netgen compares is the sum over the device's parallel group (same model, gate,
bulk, source/drain pair and L), and the change is sized on that sum.  Nothing here restates the tolerance.
Writes DIR/<name>.cdl (first lines: what was changed, a deliberate test fault or its twin) and DIR/damage.txt,
one line per copy:  <name> fail|pass <setup file> <what>.
Prints  LVSDAMAGE <cell> OK <n> copies (tolerance w=.. l=.. from <setup>)  or  LVSDAMAGE <cell> ERROR <why>;
exit 0 / 2.
"""
import argparse, os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import measure  # noqa: E402  (the project's spec reader)

PAST, INSIDE = 1.05, 0.95          # of the tolerance: just past it and just inside it


class Bad(Exception):
    pass


def setup_in_use(log):
    try:
        text = open(log).read()
    except OSError as e:
        raise Bad("cannot read the netgen log %s: %s" % (log, e.strerror))
    m = re.findall(r"^Reading setup file (\S+)", text, re.M)
    if len(m) != 1:
        raise Bad("%s names %d setup files, expected 1" % (log, len(m)))
    return m[0]


def setup_rules(setup, model):
    """{'w': tol, 'l': tol, 'w_adds': bool} of the setup block that lists model"""
    try:
        lines = open(setup).read().split("\n")
    except OSError as e:
        raise Bad("cannot read the netgen setup %s: %s" % (setup, e.strerror))
    blocks, cur = [], None
    for n, line in enumerate(lines, 1):
        t = line.split()
        if t[:3] == ["set", "devices", "{}"]:
            cur = {"models": [], "tol": {}, "par": set(), "line": n}
            blocks.append(cur)
        elif cur is not None and t[:2] == ["lappend", "devices"]:
            cur["models"] += t[2:]
        elif cur is not None and t[:1] == ["property"] and len(t) > 3:
            side, what = " ".join(t[1:3]).strip('"'), t[3]
            if what == "tolerance":
                for k, v in re.findall(r"\{(\w+)\s+([-+0-9.eE]+)\}", line):
                    if cur["tol"].setdefault((side, k), float(v)) != float(v):
                        raise Bad("%s:%d: two tolerances for %s" % (setup, n, k))
            elif what == "parallel":
                cur["par"].add((side, " ".join(t[4:])))
    found = [b for b in blocks if model in b["models"]]
    if len(found) != 1:
        raise Bad("%s: %d device blocks list %s, expected 1" % (setup, len(found), model))
    b = found[0]
    rules = {}
    for k in ("w", "l"):
        vals = {v for (side, kk), v in b["tol"].items() if kk == k}
        if len(vals) != 1:
            raise Bad("%s:%d: the block of %s gives %s tolerance(s) %s, expected one for both circuits"
                      % (setup, b["line"], model, k.upper(), sorted(vals) or "none"))
        rules[k] = vals.pop()
    sides = {side for side, _ in b["par"]}
    rules["w_adds"] = bool(sides) and all((s, "enable") in b["par"] and (s, "{w add}") in b["par"] for s in sides)
    return rules


def device_lines(lines, cell):
    """(index of the .subckt line, [(index, tokens, params)] of its device lines)"""
    start = [i for i, l in enumerate(lines) if re.match(r"\.subckt\s+%s(\s|$)" % re.escape(cell), l, re.I)]
    if len(start) != 1:
        raise Bad("%d .subckt %s lines" % (len(start), cell))
    devs = []
    for i in range(start[0] + 1, len(lines)):
        t = lines[i].split()
        if t and t[0].lower() == ".ends":
            return start[0], devs
        if t and t[0][0] in "XxMm":
            params = dict(x.split("=", 1) for x in t if "=" in x)
            if "w" not in params or "l" not in params:
                raise Bad("line %d: a device without w= and l=: %s" % (i + 1, lines[i]))
            devs.append((i, t, params))
    raise Bad(".subckt %s has no .ends" % cell)


def um(v, where):
    """a W or L of the CDL view in um (plain, as the views write them, or with a u/n suffix)"""
    m = re.fullmatch(r"([-+0-9.eE]+)(u|n)?", v)
    if not m:
        raise Bad("%s: %r is not a length in um" % (where, v))
    return float(m.group(1)) * (1e-3 if m.group(2) == "n" else 1.0)


def resized(line, key, value):
    return re.sub(r"(?<=\s)%s=\S+" % key, "%s=%.6g" % (key, value), line, count=1)


def make(a):
    try:
        lines = open(a.cdl).read().split("\n")
    except OSError as e:
        raise Bad("cannot read %s: %s" % (a.cdl, e.strerror))
    try:
        declared = measure.declared_ports(a.spec)
    except (OSError, measure.DeckError) as e:
        raise Bad(str(e))
    sub, devs = device_lines(lines, a.cell)
    if not devs:
        raise Bad("%s: no device in .subckt %s" % (a.cdl, a.cell))
    setup = setup_in_use(a.netgen_log)
    i, t, p = devs[0]
    model = [x for x in t[1:] if "=" not in x][-1]
    rules = setup_rules(setup, model)
    nets = [x for x in t[1:] if "=" not in x][:-1]
    if len(nets) != 4:
        raise Bad("%s line %d: %d terminals, expected drain gate source bulk" % (a.cdl, i + 1, len(nets)))

    def key(tt, pp):
        n = [x for x in tt[1:] if "=" not in x]
        return n[-1], n[1], n[3], frozenset((n[0], n[2])), um(pp["l"], a.cdl)
    w0, l0 = um(p["w"], a.cdl), um(p["l"], a.cdl)
    group = [d for d in devs if key(d[1], d[2]) == key(t, p)] if rules["w_adds"] else [devs[0]]
    wsum = sum(um(d[2]["w"], a.cdl) for d in group)
    name = t[0]
    head = lambda kind, what: ["* %s (tests/lvs_damage.py): %s" % (kind, what)]
    out = []
    for k, base, span in (("w", w0, wsum), ("l", l0, l0)):
        for where, f in (("past", PAST), ("inside", INSIDE)):
            for d, sign in (("up", 1), ("down", -1)):
                new = base + sign * f * rules[k] * span
                what = ("%s %s %g -> %.6g: the %s netgen compares (%g, %s) moved by %.2f x the setup's tolerance %g"
                        % (name, k.upper(), base, new, k.upper(), span,
                           "%d parallel device(s) merged" % len(group) if k == "w" else "per device", f, rules[k]))
                kind = "DELIBERATE TEST FAULT" if where == "past" else "test twin, just inside the tolerance: must pass"
                copy = lines[:i] + [resized(lines[i], k, new)] + lines[i + 1:]
                out.append(("%s_%s_%s" % (k, where, d), "fail" if where == "past" else "pass", what, head(kind, what) + copy))
    x, y = declared[0], declared[declared.index("VPWR") + 1]          # the first input and the first output
    sw = [y if q == x else x if q == y else q for q in declared]
    subline = lambda order: ".subckt %s %s" % (a.cell, " ".join(order))
    out.append(("ports_swapped", "fail", "ports %s and %s exchanged in the .subckt line" % (x, y),
                head("DELIBERATE TEST FAULT", "ports %s and %s exchanged in the .subckt line" % (x, y))
                + lines[:sub] + [subline(sw)] + lines[sub + 1:]))
    out.append(("ports_own", "pass", "the .subckt line in the declared order",
                head("test twin: the .subckt line written in the declared order, must pass", "no change")
                + lines[:sub] + [subline(declared)] + lines[sub + 1:]))
    os.makedirs(a.out, exist_ok=True)
    for n, want, what, text in out:
        with open(os.path.join(a.out, n + ".cdl"), "w") as f:
            f.write("\n".join(text))
    with open(os.path.join(a.out, "damage.txt"), "w") as f:
        f.writelines("%s %s %s %s\n" % (n, want, setup, what) for n, want, what, _ in out)
    return "%d copies (tolerance w=%g l=%g of %s from %s)" % (len(out), rules["w"], rules["l"], model, setup)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cell")
    for k in ("--cdl", "--spec", "--netgen-log", "--out"):
        ap.add_argument(k, required=True)
    a = ap.parse_args()
    try:
        print("LVSDAMAGE %s OK %s" % (a.cell, make(a)))
        return 0
    except Bad as e:
        print("LVSDAMAGE %s ERROR %s" % (a.cell, e))
        return 2


if __name__ == "__main__":
    sys.exit(main())
