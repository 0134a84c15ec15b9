#!/usr/bin/env python3
"""flow/datasheet.py -- one-page datasheet of a cell from measured data (make datasheets).

  python3 flow/datasheet.py gen CELL --corners "tt ss ..." --out build/datasheets/CELL.md
                                [--margin build/margin/CELL.json] [--peer-corners "tt ss"]
  python3 flow/datasheet.py equal COMMITTED GENERATED       committed == regenerated, unified diff if not
  python3 flow/datasheet.py set DIR CELL...                 DIR holds exactly one CELL.md per cell, nothing else
  python3 flow/datasheet.py damage IN OUT                   IN with one number changed (for the equal check)
  python3 flow/datasheet.py selftest CELL --corners "..." --out DIR   damaged descriptions, specs, margin
                                JSONs and datasheets that gen/equal must reject; the margin section shown

Inputs of `gen` (nothing else; no dates, no machine paths, fixed number formats: deterministic):
  cells/C/C.md       hand-written description (format below)
  cells/C/C.spec     inputs/outputs, lib_* keys, kit_peer (the kit cell C replaces), margin (optional)
  cells/C/C.cdl      transistor count (devices of the .subckt; m= counted)
  lef/C.lef          SIZE -> width in unithd sites and area
  build/stats/C.txt  the generator's transistor count and sites (must agree with the CDL and the LEF)
  build/char/C/K.json for every K in --corners (flow/char.py); turned into a Liberty cell with flow/liberty.py's
                     writer, so the datasheet shows the numbers the Liberty carries (CI characterizes every corner
                     and holds each committed lib/ file to the one the writer makes of these JSONs)
  build/char/P/K.json the kit peer P (kit_peer) for K in --peer-corners (same flow on the kit's layout)
  --margin FILE      margin JSON (format below); required when the spec has `margin = ...`,
                     refused when it has not (so a stray file in build/ cannot change a datasheet)
The layout picture build/png/C.png (flow/png.py) is linked by the relative path ../../build/png/C.png.

Description file cells/C/C.md (Markdown):
  # C                          first line, the cell name
  <one paragraph>              the title line(s) shown under the name
  ## Function                  required: what the cell does
  ## Schematic                 required: an ASCII schematic in a ```text block, and any words about it
                               (e.g. "reconstructed from <paper>, Fig. 4; Mp4 replaced by ...")
  ## Transistor count          optional: a note printed under the counted number (e.g. "11 in the
                               paper; 13 here: the full-swing pull-up adds two")
  ## Notes                     optional: anything else (printed last)
  Any other `## ` heading is an error.

Margin JSON (build/margin/C.json, written by the cell's margin measurement):
  {"format": 1, "cell": "C", "kind": "pulse" | "keeper",
   "what": "P pulse width minus the narrowest pulse rebank_plat_1 captures",   (one line)
   "unit": "ps" | "fF" | "mV" | ...,
   "models": "<model set, the same string as the characterization JSONs>",
   "source": "how it was measured (script, bench)",
   "rows": [{"corner": "tt", "condition": "CLK rise, P load 5 fF", "value": 435.0, "required": 210.0}, ...]}
  margin = value - required (printed with the ratio); corners must be flow corners (tt ss ff ssn40 fs sf).
Prints `DATASHEET C OK <out>` or `DATASHEET C FAIL <why>` (exit 1).
"""
import argparse, json, os, re, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lib_check, liberty, ngdeck, pdk
import committed as committed_file
from lib_check import REF_SLEW, REF_LOAD, at

SITE_W, ROW_H = 0.46, 2.72
SECTIONS = ("Function", "Schematic", "Transistor count", "Notes")
POWER = {"VPWR": "power", "VGND": "ground", "VPB": "nwell (pfet body)", "VNB": "pwell (nfet body)"}


def kit():
    """the kit's sky130_fd_sc_hd folder, for gen and selftest (no $PDK_ROOT: one line, exit 2, flow/pdk.py)"""
    return pdk.path("sky130A/libs.ref/sky130_fd_sc_hd", "flow/datasheet.py")


class Fail(Exception):
    pass


# ---- inputs --------------------------------------------------------------------------------------
def read_description(path, cell):
    if not os.path.isfile(path):
        raise Fail("%s is missing (the hand-written description, see flow/datasheet.py)" % path)
    lines = open(path).read().rstrip("\n").split("\n")
    if not lines or lines[0].strip() != "# " + cell:
        raise Fail("%s: the first line must be '# %s'" % (path, cell))
    title, secs, cur = [], {}, None
    for n, ln in enumerate(lines[1:], 2):
        m = re.match(r"##\s+(.*?)\s*$", ln)
        if m and not ln.startswith("###"):
            cur = m.group(1)
            if cur not in SECTIONS:
                raise Fail("%s:%d: unknown section '## %s' (allowed: %s)" % (path, n, cur, ", ".join(SECTIONS)))
            if cur in secs:
                raise Fail("%s:%d: section '## %s' twice" % (path, n, cur))
            secs[cur] = []
        elif ln.startswith("# "):
            raise Fail("%s:%d: a second '# ' heading" % (path, n))
        elif cur is None:
            title.append(ln)
        else:
            secs[cur].append(ln)
    secs = {k: "\n".join(v).strip("\n") for k, v in secs.items()}
    for k in ("Function", "Schematic"):
        if not secs.get(k, "").strip():
            raise Fail("%s: section '## %s' is missing or empty" % (path, k))
    if "```" not in secs["Schematic"]:
        raise Fail("%s: '## Schematic' needs an ASCII schematic in a ``` block" % path)
    if not " ".join(title).strip():
        raise Fail("%s: a title line is needed under '# %s'" % (path, cell))
    return " ".join(l.strip() for l in title if l.strip()), secs


def read_spec(path):
    spec = {}
    for raw in open(path):
        line = raw.split("#", 1)[0].strip()
        if "=" in line:
            k, v = (s.strip() for s in line.split("=", 1))
            spec[k] = v
    return spec


def cdl_devices(path, cell):
    """(ports, {model: count}) of .subckt cell; m=/mult= multiply."""
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.subckt\s+%s\s+(.*?)\n(.*?)^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise Fail("no .subckt %s in %s" % (cell, path))
    ports = [p for p in m.group(1).split() if "=" not in p]
    count = {}
    for ln in m.group(2).split("\n"):
        t = ln.split()
        if not t or t[0][0] in "*$" or t[0][0].upper() not in "XM":
            continue
        model = next((x for x in t[1:] if "=" not in x and "fet" in x), None)
        if model is None:
            raise Fail("%s: device line without a fet model: %s" % (path, ln.strip()))
        mult = 1
        for x in t:
            mm = re.match(r"(?i)(m|mult)=(\d+)$", x)
            if mm:
                mult = int(mm.group(2))
        model = model.replace("sky130_fd_pr__", "")
        count[model] = count.get(model, 0) + mult
    return ports, count


def lef_size(path, cell):
    if not os.path.isfile(path):
        raise Fail("%s is missing" % path)
    m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), open(path).read(), re.S)
    if not m:
        raise Fail("%s: no SIZE for %s" % (path, cell))
    return float(m.group(1)), float(m.group(2))


def read_stats(path):
    if not os.path.isfile(path):
        raise Fail("%s is missing (the generator writes it)" % path)
    return dict(l.strip().split("=", 1) for l in open(path) if "=" in l)


def liberty_cell(doc, area):
    """the cell group flow/liberty.py writes for one characterization JSON (rounded as in lib/)."""
    w = liberty.W()
    liberty.write_cell(w, doc, area)
    return lib_check.parse('library ("datasheet") {\n%s\n}\n' % "\n".join(w.lines)).find("cell")[0]


def load_json(path, cell, corner):
    if not os.path.isfile(path):
        raise Fail("%s is missing (make %s)" % (path, path))
    d = json.load(open(path))
    if d.get("cell") != cell or d.get("corner") != corner:
        raise Fail("%s is for %s/%s, not %s/%s" % (path, d.get("cell"), d.get("corner"), cell, corner))
    return d


# ---- numbers from a Liberty cell -----------------------------------------------------------------
def one(g, kind):
    t = g.find(kind)
    return t[0] if t else None


def delay_arcs(cg):
    """[(label, output pin group, timing group)] of the delay arcs, in a fixed order."""
    out = []
    for pin in sorted(cg.find("pin"), key=lambda p: p.args[0]):
        if pin.attrs.get("direction", "").strip('"') != "output":
            continue
        for t in pin.find("timing"):
            typ = t.attrs.get("timing_type", "combinational")
            rel = t.attrs.get("related_pin", "").strip('"')
            edge = {"rising_edge": "rise ", "falling_edge": "fall "}.get(typ, "")
            sense = t.attrs.get("timing_sense", "")
            out.append(("%s%s -> %s%s" % (edge, rel, pin.args[0], " (%s)" % sense.replace("_", " ") if sense else ""),
                        pin, t))
    return out


def power_of(pin, rel):
    for p in pin.find("internal_power"):
        if p.attrs.get("related_pin", "").strip('"') == rel:
            return p
    return None


def ps(x):
    return "-" if x is None else "%.1f" % (x * 1e3)


def ff(x):
    return "-" if x is None else "%.2f" % (x * 1e3)


def fj(x):
    return "-" if x is None else "%.2f" % (x * 1e3)


def nw(x):
    return "%.4g" % x


def summary(cg):
    """worst delay, worst transition, mean output energy at the reference point; max input cap; leakage."""
    d, tr, en = [], [], []
    for _, pin, t in delay_arcs(cg):
        for k in ("cell_rise", "cell_fall"):
            if one(t, k):
                d.append(at(one(t, k)))
        for k in ("rise_transition", "fall_transition"):
            if one(t, k):
                tr.append(at(one(t, k)))
        p = power_of(pin, t.attrs.get("related_pin", "").strip('"'))
        if p:                                    # one output cycle: rise + fall (fall alone goes negative)
            en.append(sum(at(one(p, k)) for k in ("rise_power", "fall_power") if one(p, k)))
    caps = [float(p.attrs["capacitance"]) for p in cg.find("pin")
            if p.attrs.get("direction", "").strip('"') == "input" and "capacitance" in p.attrs]
    return {"delay": max(d) if d else None,
            "tran": max(tr) if tr else None,
            "energy": sum(en) / len(en) if en else None,
            "cap": max(caps) if caps else None,
            "leak": float(cg.attrs["cell_leakage_power"])}


# ---- the page ------------------------------------------------------------------------------------
def generate(a):
    cell = a.cell
    cdir = os.path.join(a.cells_dir, cell)
    title, sec = read_description(os.path.join(cdir, cell + ".md"), cell)
    spec = read_spec(os.path.join(cdir, cell + ".spec"))
    ports, devs = cdl_devices(os.path.join(cdir, cell + ".cdl"), cell)
    ntr = sum(devs.values())
    W, H = lef_size(os.path.join(a.lef_dir, cell + ".lef"), cell)
    sites = W / SITE_W
    if abs(sites - round(sites)) > 1e-6 or abs(H - ROW_H) > 1e-6:
        raise Fail("LEF SIZE %.3f x %.3f is not a whole number of unithd sites (0.46 x 2.72)" % (W, H))
    sites = int(round(sites))
    st = read_stats(os.path.join(a.stats_dir, cell + ".txt"))
    if int(st.get("transistors", -1)) != ntr or int(st.get("sites", -1)) != sites:
        raise Fail("generator stats (transistors=%s sites=%s) disagree with the CDL (%d) / LEF (%d sites)"
                   % (st.get("transistors"), st.get("sites"), ntr, sites))
    corners = a.corners.split()
    if not corners:
        raise Fail("no corners")
    for k in corners:
        if k not in ngdeck.CORNERS:
            raise Fail("unknown corner %s" % k)
    docs = {k: load_json(os.path.join(a.char_dir, cell, k + ".json"), cell, k) for k in corners}
    models = {d["models"] for d in docs.values()}
    area = W * H
    cgs = {k: liberty_cell(docs[k], area) for k in docs}
    peer = spec.get("kit_peer")
    if not peer:
        raise Fail("the spec has no kit_peer (the kit cell this cell replaces, e.g. kit_peer = sky130_fd_sc_hd__inv_1)")
    pcorners = [k for k in a.peer_corners.split() if k in corners]
    pdocs = {k: load_json(os.path.join(a.char_dir, peer, k + ".json"), peer, k) for k in pcorners}
    models |= {d["models"] for d in pdocs.values()}
    if len(models) != 1:
        raise Fail("the JSONs name different model sets: %s" % sorted(models))
    model = models.pop()
    margin = None
    if spec.get("margin") and not a.margin:
        raise Fail("the spec says margin = %s but no margin JSON was given" % spec["margin"])
    if a.margin and not spec.get("margin"):
        raise Fail("a margin JSON was given but the spec has no `margin = pulse|keeper` key")
    if a.margin:
        margin = read_margin(a.margin, cell, spec["margin"], model)

    L = ["# %s" % cell, "",
         "%s" % title, "",
         "Generated by `make datasheets` (flow/datasheet.py) from the characterization of the extracted layout",
         "(flow/char.py, build/char/%s/*.json); do not edit: edit cells/%s/%s.md and regenerate." % (cell, cell, cell),
         "Model set: **%s**.  Corners: %s." % (model, ", ".join(
             "%s (%s %d C %.2f V)" % (k, ngdeck.CORNERS[k][0], ngdeck.CORNERS[k][1], ngdeck.CORNERS[k][2]) for k in corners)),
         "", "![layout of %s](../../build/png/%s.png)" % (cell, cell), "",
         "*Layout (KLayout render of build/gds/%s.gds; built by `make datasheets`, not committed).*" % cell, ""]
    L += ["## Function", "", sec["Function"], "", "## Schematic", "", sec["Schematic"], ""]
    L += ["## Transistor count", "",
          "%d transistors (cells/%s/%s.cdl): %s." % (ntr, cell, cell,
                                                    ", ".join("%d %s" % (n, m) for m, n in sorted(devs.items())))]
    if sec.get("Transistor count"):
        L += ["", sec["Transistor count"]]
    L += ["", "## Area", "",
          "%.2f x %.2f um = %.4g um2: %d unithd sites (0.46 um) in one sky130_fd_sc_hd row (%s)." % (
              W, H, area, sites, os.path.join(a.lef_dir, cell + ".lef")), ""]
    # pins
    L += ["## Pins", "", "Input capacitance (fF, rise / fall; input edges that move no output where there are any,",
          "at 0.1225 ns slew):", ""]
    L += ["| pin | direction | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    ins, outs = spec.get("inputs", "").split(), spec.get("outputs", "").split()
    for p in ports:
        if p in ins:
            cells_ = []
            for k in corners:
                g = cgs[k].find("pin", p)
                cells_.append("%s / %s" % (ff(float(g[0].attrs["rise_capacitance"])), ff(float(g[0].attrs["fall_capacitance"]))))
            roles = [r for r, key in (("clock", "lib_clock"), ("data", "lib_data")) if spec.get(key) == p]
            L.append("| %s | input%s | %s |" % (p, " (%s)" % roles[0] if roles else "", " | ".join(cells_)))
        elif p in outs:
            g = cgs[corners[0]].find("pin", p)[0]
            fn = g.attrs.get("function", "").strip('"')
            L.append("| %s | output%s, max load %g fF | %s |" % (p, " %s = %s" % (p, fn) if fn and fn != "IQ" else "",
                                                                float(g.attrs["max_capacitance"]) * 1e3, " | ".join("-" for _ in corners)))
        else:
            L.append("| %s | %s | %s |" % (p, POWER.get(p, "?"), " | ".join("-" for _ in corners)))
    L.append("")
    # timing and energy
    L += ["## Delay and energy", "",
          "At input slew %.1f ps (20-80 %%) and two loads: 5 fF and the output's max load.  Delay 50-50 %%, transition" % (REF_SLEW * 1e3),
          "20-80 %, in ps; internal energy per output transition (fJ; supply energy minus 1/2 C V^2 on the load, the",
          "kit's convention, and minus the related input pin's own energy for that edge where the table of input",
          "edges below has one: a power tool adds the two).  Worst `when` state per arc, as in the Liberty.%s" % (
              "\nPulse generator: on the pulse output delay rise = pulse start and delay fall = pulse end after the"
              "\nclock edge (on its complement the other way round), worst of the two clock edges; the clock"
              "\nevent's whole energy is on the pulse output's rise."
              if spec.get("lib_class") == "pulsegen" else ""), "",
          "| corner | arc | load (fF) | delay rise | delay fall | transition rise | transition fall | energy rise | energy fall |",
          "|---|---|---|---|---|---|---|---|---|"]
    for k in corners:
        for label, pin, t in delay_arcs(cgs[k]):
            pw = power_of(pin, t.attrs.get("related_pin", "").strip('"'))
            for load in sorted({REF_LOAD, float(pin.attrs["max_capacitance"])}):
                v = [at(one(t, n), load=load) if one(t, n) else None
                     for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                e = [at(one(pw, n), load=load) if pw and one(pw, n) else None for n in ("rise_power", "fall_power")]
                L.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                    k, label, "%g" % (load * 1e3), ps(v[0]), ps(v[1]), ps(v[2]), ps(v[3]), fj(e[0]), fj(e[1])))
    L.append("")
    # input-pin energy and timing checks (sequential cells)
    rows = []
    for k in corners:
        for pin in sorted(cgs[k].find("pin"), key=lambda p: p.args[0]):
            for p in pin.find("internal_power"):
                if "related_pin" in p.attrs:
                    continue
                e = [at(one(p, n)) if one(p, n) else None for n in ("rise_power", "fall_power")]
                rows.append("| %s | %s | %s | %s |" % (k, pin.args[0], fj(e[0]), fj(e[1])))
    if rows:
        L += ["Energy of input edges that move no output (fJ, slew %.1f ps):" % (REF_SLEW * 1e3), "",
              "| corner | pin | rise | fall |", "|---|---|---|---|"] + rows + [""]
    rows = []
    for k in corners:
        for pin in sorted(cgs[k].find("pin"), key=lambda p: p.args[0]):
            for t in pin.find("timing"):
                typ = t.attrs.get("timing_type", "")
                if not (typ.startswith("setup") or typ.startswith("hold") or typ == "min_pulse_width"):
                    continue
                v = []
                for n in ("rise_constraint", "fall_constraint"):
                    g = one(t, n)
                    if g is None:
                        v.append(None)
                        continue
                    i1, i2, r = lib_check.table(g)
                    v.append(r[0][0])
                rows.append("| %s | %s %s (%s) | %s | %s |" % (k, pin.args[0], typ.replace("_", " "),
                                                            t.attrs.get("related_pin", "").strip('"'), ps(v[0]), ps(v[1])))
    if rows:
        L += ["## Timing checks", "", "At the smallest data and clock slews (10 ps), ps; pass/fail with a 10 % delay pushout.", "",
              "| corner | check | rise | fall |", "|---|---|---|---|"] + rows + [""]
    L += ["## Leakage", "", "Mean over the stable states (nW): " + ", ".join(
        "%s %s" % (k, nw(float(cgs[k].attrs["cell_leakage_power"]))) for k in corners) + ".", ""]
    if margin:
        L += margin
    # the kit peer
    L += ["## Against %s" % peer, "",
          "The kit cell this one replaces, extracted from the kit's own layout and characterized by the same flow",
          "(flow/kitspec/%s.spec, same model set).  Delay, transition (ps): worst arc; energy (fJ): rise + fall energy" % peer,
          "of an output cycle, mean over arcs (beyond the related pin's own energy, as above); all at %.1f ps slew and" % (REF_SLEW * 1e3),
          "5 fF.  Input cap: the largest input (fF).", ""]
    if not pcorners:
        L += ["No peer corner among %s." % " ".join(corners), ""]
    else:
        pW, pH = lef_size(os.path.join(kit(), "lef", "sky130_fd_sc_hd.lef"), peer)
        kit_sp = os.path.join(kit(), "spice", "sky130_fd_sc_hd.spice")
        _, pdev = cdl_devices(kit_sp, peer)
        L += ["| corner | cell | sites | area (um2) | transistors | input cap | delay | transition | energy | leakage (nW) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for k in pcorners:
            mine = summary(cgs[k])
            theirs = summary(liberty_cell(pdocs[k], pW * pH))
            for name, s, si, ar, nt in ((cell, mine, sites, area, ntr),
                                        (peer, theirs, int(round(pW / SITE_W)), pW * pH, sum(pdev.values()))):
                L.append("| %s | %s | %d | %.4g | %d | %s | %s | %s | %s | %s |" % (
                    k, name, si, ar, nt, ff(s["cap"]), ps(s["delay"]), ps(s["tran"]), fj(s["energy"]), nw(s["leak"])))
        L.append("")
    if sec.get("Notes"):
        L += ["## Notes", "", sec["Notes"], ""]
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L).rstrip("\n") + "\n")
    os.replace(tmp, a.out)
    return "%s (%d corners%s)" % (a.out, len(corners), ", margin" if margin else "")


def read_margin(path, cell, kind, model):
    if not os.path.isfile(path):
        raise Fail("margin JSON %s is missing (the spec says margin = %s)" % (path, kind))
    try:
        m = json.load(open(path))
    except ValueError as e:
        raise Fail("%s: %s" % (path, e))
    need = ("format", "cell", "kind", "what", "unit", "models", "source", "rows")
    miss = [k for k in need if k not in m]
    if miss:
        raise Fail("%s: missing keys %s" % (path, " ".join(miss)))
    if m["format"] != 1 or m["cell"] != cell or m["kind"] != kind or kind not in ("pulse", "keeper"):
        raise Fail("%s: format/cell/kind %s/%s/%s, expected 1/%s/%s (pulse or keeper)" % (
            path, m["format"], m["cell"], m["kind"], cell, kind))
    if m["models"] != model:
        raise Fail("%s: model set %r differs from the characterization's %r" % (path, m["models"], model))
    if not m["rows"]:
        raise Fail("%s: no rows" % path)
    L = ["## Margin (%s)" % kind, "", "%s.  Source: %s.  Model set: %s." % (m["what"].rstrip("."), m["source"], m["models"]), "",
         "| corner | condition | value (%s) | required (%s) | margin (%s) | value / required |" % ((m["unit"],) * 3),
         "|---|---|---|---|---|---|"]
    for r in m["rows"]:
        if r.get("corner") not in ngdeck.CORNERS or not isinstance(r.get("value"), (int, float)) \
                or not isinstance(r.get("required"), (int, float)) or not r.get("condition"):
            raise Fail("%s: bad row %r (needs corner, condition, value, required)" % (path, r))
        mg = r["value"] - r["required"]
        L.append("| %s | %s | %.4g | %.4g | %s%.4g%s | %s |" % (
            r["corner"], r["condition"], r["value"], r["required"], "" if mg >= 0 else "**",
            mg, "" if mg >= 0 else " (short)**", "%.2f" % (r["value"] / r["required"]) if r["required"] else "-"))
    return L + [""]


# ---- equality and damage -------------------------------------------------------------------------
def equal(committed, generated):
    return 0 if committed_file.equal("DATASHEET", committed, generated, "make datasheets") else 1


def damage(src, out):
    text = open(src).read()
    new, n = re.subn(r"(\| (?:tt|ss|ff|ssn40|fs|sf) \| [^|]+ \| [0-9.]+ \| )([0-9]+)\.", lambda m: m.group(1) + str(int(m.group(2)) + 1) + ".",
                     text, count=1)
    if n != 1:
        print("DATASHEET damage %s FAIL no delay number found" % src)
        return 1
    open(out, "w").write(new)
    print("DATASHEET damage %s OK the first delay of the first corner raised by 1 ps" % out)
    return 0


def selftest(a):
    """damaged inputs `gen` and `equal` must reject, and the margin section on an example JSON.
    Works on copies of cells/C under OUT (never touches cells/)."""
    import argparse as _ap, shutil
    c, out = a.cell, a.out
    shutil.rmtree(out, ignore_errors=True)
    ok = True

    def gen(cells_dir, name, margin=None):
        ns = _ap.Namespace(cell=c, corners=a.corners, peer_corners=a.peer_corners, out=os.path.join(out, name + ".md"),
                           margin=margin, cells_dir=cells_dir, lef_dir=a.lef_dir, stats_dir=a.stats_dir,
                           char_dir=a.char_dir)
        try:
            generate(ns)
            return None, open(ns.out).read()
        except (Fail, SystemExit) as e:
            return str(e), None

    def copy(name, edit_md=None, edit_spec=None):
        d = os.path.join(out, name, "cells")
        shutil.copytree(os.path.join(a.cells_dir, c), os.path.join(d, c))
        for ext, f in ((".md", edit_md), (".spec", edit_spec)):
            if f:
                p = os.path.join(d, c, c + ext)
                text = open(p).read()
                open(p, "w").write(f(text))
        return d

    def verdict(name, caught, detail):
        nonlocal ok
        print("%s %s %s: %s" % ("CAUGHT" if caught else "MISSED", c, name, detail))
        ok &= bool(caught)

    err, good = gen(a.cells_dir, "good")
    if err:
        print("MISSED %s datasheet: the undamaged datasheet failed: %s" % (c, err))
        return 1
    # one number changed: the equality check must fail, naming the changed lines
    g = os.path.join(out, "good.md")
    damage(g, os.path.join(out, "one_number.md"))
    import io, contextlib
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        rc = equal(g, os.path.join(out, "one_number.md"))
    verdict("one_number", rc == 1 and "FAIL 2 changed lines" in buf.getvalue(), buf.getvalue().split("\n")[0])
    # a description without its schematic
    err, _ = gen(copy("no_schematic", edit_md=lambda s: re.sub(r"## Schematic.*?(?=\n## |\Z)", "", s, flags=re.S)), "no_schematic")
    verdict("no_schematic", err is not None and "Schematic" in err, err)
    # an unknown section
    err, _ = gen(copy("bad_section", edit_md=lambda s: s + "\n## Timing\n\nhand-written numbers\n"), "bad_section")
    verdict("unknown_section", err is not None and "unknown section" in err, err)
    # no kit_peer
    err, _ = gen(copy("no_peer", edit_spec=lambda s: re.sub(r"(?m)^\s*kit_peer\s*=.*$", "", s)), "no_peer")
    verdict("no_kit_peer", err is not None and "kit_peer" in err, err)
    # margin: required by the spec but absent; present but not in the spec; present and shown
    mdir = copy("margin", edit_spec=lambda s: s + "\nmargin = pulse\n")
    err, _ = gen(mdir, "margin_missing")
    verdict("margin_missing", err is not None and "margin" in err, err)
    model = json.load(open(os.path.join(a.char_dir, c, a.corners.split()[0] + ".json")))["models"]
    mj = os.path.join(out, "margin_example.json")
    json.dump({"format": 1, "cell": c, "kind": "pulse", "what": "selftest example: pulse width minus capture need",
               "unit": "ps", "models": model, "source": "flow/datasheet.py selftest (made-up numbers)",
               "rows": [{"corner": "tt", "condition": "CLK rise, 5 fF", "value": 435.0, "required": 210.0},
                        {"corner": "ss", "condition": "CLK fall, 5 fF", "value": 190.0, "required": 260.0}]},
              open(mj, "w"), indent=1)
    err, _ = gen(a.cells_dir, "margin_without_key", margin=mj)
    verdict("margin_without_key", err is not None and "margin" in err, err)
    err, text = gen(mdir, "margin_shown", margin=mj)
    shown = text is not None and "## Margin (pulse)" in text and "| tt | CLK rise, 5 fF | 435 | 210 | 225 | 2.07 |" in text \
        and "| ss | CLK fall, 5 fF | 190 | 260 | **-70 (short)** | 0.73 |" in text
    verdict("margin_section_shown", shown, err or ("rows present" if shown else "rows missing"))
    bad = dict(json.load(open(mj)), models="another model set")
    json.dump(bad, open(mj + ".bad", "w"))
    err, _ = gen(mdir, "margin_other_models", margin=mj + ".bad")
    verdict("margin_other_models", err is not None and "model set" in err, err)
    without = "## Margin" not in good
    verdict("no_margin_section_without_key", without, "no margin section in the plain datasheet" if without else "a margin section appeared")
    return 0 if ok else 1


def check_set(d, cells):
    have = sorted(os.listdir(d)) if os.path.isdir(d) else []
    want = sorted(c + ".md" for c in cells)
    if have == want:
        print("DATASHEET set PASS %s holds one page per cell: %s" % (d, " ".join(want)))
        return 0
    print("DATASHEET set FAIL %s: missing [%s], not a cell's page [%s] (make datasheets; git rm a removed cell's page)"
          % (d, " ".join(sorted(set(want) - set(have))), " ".join(sorted(set(have) - set(want)))))
    return 1


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gen")
    g.add_argument("cell")
    g.add_argument("--corners", required=True)
    g.add_argument("--peer-corners", default="tt ss")
    g.add_argument("--out", required=True)
    g.add_argument("--margin")
    g.add_argument("--cells-dir", default="cells")
    g.add_argument("--lef-dir", default="lef")
    g.add_argument("--stats-dir", default="build/stats")
    g.add_argument("--char-dir", default="build/char")
    e = sub.add_parser("equal")
    e.add_argument("committed")
    e.add_argument("generated")
    s = sub.add_parser("set")
    s.add_argument("dir")
    s.add_argument("cells", nargs="+")
    s = sub.add_parser("selftest")
    s.add_argument("cell")
    s.add_argument("--corners", required=True)
    s.add_argument("--peer-corners", default="tt ss")
    s.add_argument("--out", required=True)
    s.add_argument("--cells-dir", default="cells")
    s.add_argument("--lef-dir", default="lef")
    s.add_argument("--stats-dir", default="build/stats")
    s.add_argument("--char-dir", default="build/char")
    d = sub.add_parser("damage")
    d.add_argument("src")
    d.add_argument("out")
    a = ap.parse_args()
    if a.cmd == "equal":
        return equal(a.committed, a.generated)
    if a.cmd == "damage":
        return damage(a.src, a.out)
    if a.cmd == "set":
        return check_set(a.dir, a.cells)
    kit()                   # gen and selftest read the kit: no $PDK_ROOT stops here (one line, exit 2)
    if a.cmd == "selftest":
        return selftest(a)
    try:
        what = generate(a)
    except (Fail, SystemExit) as e:
        print("DATASHEET %s FAIL %s" % (a.cell, e))
        return 1
    print("DATASHEET %s OK %s" % (a.cell, what))
    return 0


if __name__ == "__main__":
    sys.exit(main())
