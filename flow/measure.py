"""flow/measure.py -- reusable cell measurements on extracted netlists (ngspice, via flow/ngdeck.py).

A cell is described by data (cells/<cell>/<cell>.spec, `key = value`; see flow/README-char.md):
  lib_class = combinational | latch | flipflop | pulsegen
  combinational: lib_function_<OUT> = <expr over input pins: ! ~ & | ^ ( )>
  latch:         lib_clock = <enable pin>, lib_clock_active = high|low (default high), lib_data, lib_q
  flipflop:      lib_clock, lib_clock_edges = rise|fall|both, lib_data, lib_q
  pulsegen:      lib_clock, lib_clock_edges = rise|fall|both, lib_pulse (high pulse after every active edge),
                 lib_pulse_complement (optional output, always !pulse)
  any sequential class: lib_clock_complement = <pin driven as !clock in every run> (e.g. PB of a pulse latch)
  lib_max_load = largest table load (default 160f; lib_max_load_<OUT> for one output);
  lib_half_period = base clock phase of the constraint searches (default 2n; grows with the slews);
  lib_settle = time the cell stays busy inside after an input edge at tt (e.g. an internal pulse;
  default 0.4n for sequential cells, 1.2n for pulse generators; doubled automatically if short).

Functions (each returns plain dicts; times s, capacitances F, energies J, power W):
  tables(cell, corner, slews, loads)            NLDM delay/transition/energy tables of every arc, pin
                                                capacitances, input-pin energies (no output change)
  constraints(cell, corner, slews3)             setup/hold (each active edge, each data direction) and
                                                minimum pulse widths, by pass/fail sweeps with a 10 %
                                                delay-pushout criterion
  leakage(cell, corner)                         supply leakage of every stable state
  arc_point(cell, corner, arc, slew, load)      one arc at one (slew, load) (the interpolation check)
  clk_to_q / setup_hold / activity_energy       comparison helpers (both edges, energy per edge / bit)
All runs of one call are batched into as few ngspice decks as possible (one instance per load; events
in sequence), run concurrently under make's jobserver, and cached by content (ngdeck.py).
"""
import itertools, math, os, re
import ngdeck
from ngdeck import Deck, DeckError, Wave, run_decks, fmt_t

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KIT_SLEWS = [0.01e-9, 0.0230506e-9, 0.0531329e-9, 0.122474e-9, 0.282311e-9, 0.650743e-9, 1.5e-9]
CONSTRAINT_SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
INIT_SLEW = 0.05e-9          # slew of set-up edges that are not measured
SETTLED = 0.02             # table slots end with every output within 2 % of vdd of its rail
PUSHOUT = 1.10               # a constraint point passes while the output delay stays <= 110 % of nominal


def si(s):
    m = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(meg|[afpnumkg])?[a-z]*\s*", str(s).lower())
    if not m:
        raise ValueError("bad number %r" % s)
    mult = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, None: 1}
    return float(m.group(1)) * mult[m.group(2)]


# ---- the cell ------------------------------------------------------------------------------------
def read_spec(path, with_lines=False):
    """a cell's spec: {key: value}, or {key: (value, line number)} with_lines"""
    spec = {}
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise DeckError("%s:%d: expected 'key = value'" % (path, n))
        k, v = (s.strip() for s in line.split("=", 1))
        spec[k] = (v, n) if with_lines else v
    return spec


def declared_ports(spec_path):
    """The cell's one port order, from its spec: the `inputs` in their order, the supplies VGND VNB VPB VPWR
    (the kit's order), then the `outputs` in their order, as the kit's spice netlist lists a cell's ports.
    Every positional view (the CDL view, the extracted netlists, the Verilog model, the benches) and every
    pin list (LEF, Liberty) follows it; flow/README.md says so."""
    spec = read_spec(spec_path, with_lines=True)
    lists = {}
    for key in ("inputs", "outputs"):
        if key not in spec or not spec[key][0].split():
            raise DeckError("%s: no %s (the port order is inputs, %s, outputs)" % (spec_path, key, " ".join(SUPPLIES)))
        lists[key] = spec[key][0].split()
    ports = lists["inputs"] + list(SUPPLIES) + lists["outputs"]
    for p in ports:
        if ports.count(p) > 1:
            raise DeckError("%s:%d: pin %s is listed twice (inputs, outputs and the supplies)"
                            % (spec_path, spec["outputs" if p in lists["outputs"] else "inputs"][1], p))
    return ports


def subckt_ports(netlists, cell):
    for f in netlists:
        if not os.path.isfile(f):
            raise DeckError("missing netlist %s" % f)
        text = open(f).read().replace("\n+", " ")
        m = re.search(r"^\.subckt\s+%s\s+([^\n]*)" % re.escape(cell), text, re.M | re.I)
        if m:
            return [p for p in m.group(1).split() if "=" not in p]
    raise DeckError("no .subckt %s in %s" % (cell, " ".join(netlists)))


class Cell:
    """name, netlists (files to .include), ports (subckt order), spec keys, derived pin roles."""

    def __init__(self, name, spec_path, netlists, ports=None):
        self.name, self.netlists = name, [os.path.abspath(f) for f in netlists]
        self.spec_path = spec_path
        self.spec = read_spec(spec_path)
        self.ports = ports or subckt_ports(self.netlists, name)
        sp = self.spec
        self.inputs = sp.get("inputs", "").split()
        self.outputs = sp.get("outputs", "").split()
        for p in self.inputs + self.outputs:
            if p not in self.ports:
                raise DeckError("%s: pin %s of the spec is not a port of .subckt %s (%s)"
                                % (spec_path, p, name, " ".join(self.ports)))
        for p in self.ports:
            if p not in self.inputs + self.outputs + list(SUPPLIES):
                raise DeckError("%s: port %s has no direction in the spec" % (spec_path, p))
        self.cls = sp.get("lib_class")
        if self.cls not in ("combinational", "latch", "flipflop", "pulsegen"):
            raise DeckError("%s: lib_class must be combinational, latch, flipflop or pulsegen (got %r)"
                            % (spec_path, self.cls))
        self.max_load = si(sp.get("lib_max_load", "160f"))
        self.max_loads = {o: si(sp.get("lib_max_load_" + o, sp.get("lib_max_load", "160f"))) for o in self.outputs}
        self.half_period = si(sp.get("lib_half_period", "2n"))
        self.settle = si(sp.get("lib_settle", "0"))
        self.corner_factor = 1.0                  # set by constraints()/activity_energy() for a corner
        self.funcs = {}
        need = []
        if self.cls == "combinational":
            for o in self.outputs:
                k = "lib_function_" + o
                if k not in sp:
                    raise DeckError("%s: combinational output %s needs %s" % (spec_path, o, k))
                self.funcs[o] = sp[k]
                for name in re.findall(r"[A-Za-z_]\w*", sp[k]):
                    if name not in self.inputs:
                        raise DeckError("%s: %s uses %s, which is not an input" % (spec_path, k, name))
        else:
            need = ["lib_clock"] + (["lib_data", "lib_q"] if self.cls != "pulsegen" else ["lib_pulse"])
            for k in need:
                if k not in sp:
                    raise DeckError("%s: lib_class %s needs %s" % (spec_path, self.cls, k))
            self.clock = sp["lib_clock"]
            self.clock_c = sp.get("lib_clock_complement")
            self.data = sp.get("lib_data")
            self.q = sp.get("lib_q")
            self.pulse, self.pulse_c = sp.get("lib_pulse"), sp.get("lib_pulse_complement")
            self.active = sp.get("lib_clock_active", "high")
            if self.active not in ("high", "low"):
                raise DeckError("%s: lib_clock_active must be high or low" % spec_path)
            e = sp.get("lib_clock_edges", "rise")
            if e not in ("rise", "fall", "both"):
                raise DeckError("%s: lib_clock_edges must be rise, fall or both" % spec_path)
            self.edges = ["rise", "fall"] if e == "both" else [e]
            for k, p in (("lib_clock", self.clock), ("lib_clock_complement", self.clock_c), ("lib_data", self.data)):
                if p and p not in self.inputs:
                    raise DeckError("%s: %s = %s is not an input" % (spec_path, k, p))
            for k, p in (("lib_q", self.q), ("lib_pulse", self.pulse), ("lib_pulse_complement", self.pulse_c)):
                if p and p not in self.outputs:
                    raise DeckError("%s: %s = %s is not an output" % (spec_path, k, p))
            driven = {self.clock, self.clock_c, self.data} - {None}
            extra = [p for p in self.inputs if p not in driven]
            if extra:
                raise DeckError("%s: inputs %s have no role (lib_clock/lib_data/lib_clock_complement)"
                                % (spec_path, " ".join(extra)))

    # instance line: own supply source per instance (for its energy), own source per driven input
    def instance(self, deck, tag, nets, load):
        """nets: pin -> node; returns the instance's VPWR source name."""
        vs = "vdd_%s" % tag
        deck.add("V%s pwr_%s 0 {vdd}" % (vs, tag))
        conn = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append("pwr_%s" % tag)
            elif p in ("VGND", "VNB"):
                conn.append("0")
            else:
                conn.append(nets[p])
        deck.add("X%s %s %s" % (tag, " ".join(conn), self.name))
        for o in self.outputs:
            c = load[o] if isinstance(load, dict) else load
            deck.add("CL%s_%s %s 0 %s" % (tag, o, nets[o], "%.6gf" % (c * 1e15)))
        return "v" + vs


def evaluate(expr, values):
    py = expr.replace("!", " not ").replace("~", " not ").replace("&", " and ").replace("|", " or ")
    py = py.replace("^", " != ")
    return int(bool(eval(py, {"__builtins__": {}}, {k: bool(v) for k, v in values.items()})))


# ---- behavioural stimulus: a sequence of slots, one input event per slot --------------------------
class Seq:
    """Input waveforms for one instance group plus the behavioural state, built slot by slot.
    Every event is placed at slot start + lead (lead = slew/0.6/2 + margin) so that its ramp starts
    inside its own slot; the slot's window is [start, start + length)."""

    def __init__(self, cell, t0=0.2e-9):
        self.c = cell
        self.t = t0
        self.waves = {p: Wave(0) for p in cell.inputs}
        self.lv = {p: 0 for p in cell.inputs}
        self.q = 0
        self.events = []
        if cell.cls != "combinational":
            # clock idle: the inactive level for a latch; for an edge cell, low
            idle = 0 if (cell.cls != "latch" or cell.active == "high") else 1
            self.lv[cell.clock] = idle
            self.waves[cell.clock] = Wave(idle)
            if cell.clock_c:
                self.lv[cell.clock_c] = 1 - idle
                self.waves[cell.clock_c] = Wave(1 - idle)
        self._settle_model()

    def _open(self):
        c = self.c
        return self.lv[c.clock] == (1 if c.active == "high" else 0)

    def _settle_model(self):
        if self.c.cls == "latch" and self._open():
            self.q = self.lv[self.c.data]

    def expected(self):
        c = self.c
        if c.cls == "combinational":
            return {o: evaluate(c.funcs[o], self.lv) for o in c.outputs}
        if c.cls == "pulsegen":
            d = {c.pulse: 0}
            if c.pulse_c:
                d[c.pulse_c] = 1
            return d
        return {c.q: self.q}

    def event(self, pin, level, slew, length, full=False, **meta):
        """toggle `pin` to `level` in a new slot of `length`; records and returns the event dict."""
        c = self.c
        lead = slew / 1.2 + 0.1e-9
        t50 = self.t + lead
        before = self.expected()
        was = self.lv[pin]
        self.waves[pin].edge(t50, level, slew)
        self.lv[pin] = level
        if c.cls != "combinational" and pin == c.clock:
            if c.clock_c:
                self.waves[c.clock_c].edge(t50, 1 - level, slew)
                self.lv[c.clock_c] = 1 - level
            kind = "rise" if level else "fall"
            if c.cls == "flipflop" and kind in c.edges:
                self.q = self.lv[c.data]
        self._settle_model()
        after = self.expected()
        if after == before and not full and getattr(self, "quiet", None) is not None and c.cls != "pulsegen":
            length = min(length, slew / 0.6 + 0.1e-9 + self.quiet)
        ev = dict(meta, pin=pin, dir="rise" if level > was else "fall", slew=slew, t50=t50,
                  start=self.t, end=self.t + length, before=before, after=after)
        self.events.append(ev)
        self.t += length
        return ev

    def wait(self, length):
        self.t += length


# ---- table decks ---------------------------------------------------------------------------------
def settle_guess(cell, corner, cmax):
    """time after an input ramp for the outputs to settle with load cmax (checked afterwards: a slot
    that ends unsettled makes tables() double it and run again)."""
    t = 0.3e-9 + 30e3 * cmax + max({"combinational": 0, "pulsegen": 1.2e-9}.get(cell.cls, 0.4e-9), cell.settle)
    return t * corner_factor(corner)


def corner_factor(corner):
    """how much slower than tt a corner may be, for time windows (checked afterwards, never trusted)."""
    return 1.8 if ngdeck.CORNERS[corner][0] == "ss" else 1.0


def plan_events(cell, slews, settle, quiet=None):
    """the stimulus of a table deck: list of events (dicts) for each slew index.  Slots where no output
    moves last only `quiet` after the ramp (the cell's inside still settles; the load does not)."""
    s = Seq(cell)
    s.quiet = quiet
    c = cell
    # a known start: the stored bit is written to 0 before anything is measured (the DC operating
    # point of a bistable cell is either state)
    Ls = INIT_SLEW / 0.6 + 0.1e-9 + settle
    if c.cls in ("flipflop", "latch"):              # full slots: the real Q may move here
        for _ in range(2):
            s.event(c.clock, 1 - s.lv[c.clock], INIT_SLEW, Ls, role="set", full=True)
    for j, sl in enumerate(slews):
        L = sl / 0.6 + 0.1e-9 + settle
        if c.cls == "combinational":
            for i in c.inputs:
                others = [p for p in c.inputs if p != i]
                for st in itertools.product((0, 1), repeat=len(others)):
                    vals = dict(zip(others, st))
                    lo, hi = dict(vals, **{i: 0}), dict(vals, **{i: 1})
                    switching = [o for o in c.outputs if evaluate(c.funcs[o], lo) != evaluate(c.funcs[o], hi)]
                    # set the side inputs and i=0 (unmeasured slots)
                    for p, v in list(vals.items()) + [(i, 0)]:
                        if s.lv[p] != v:
                            s.event(p, v, INIT_SLEW, INIT_SLEW / 0.6 + 0.1e-9 + settle, role="set")
                    role = "arc" if switching else "pin"
                    s.event(i, 1, sl, L, role=role, j=j, when=vals)
                    s.event(i, 0, sl, L, role=role, j=j, when=vals)
        elif c.cls in ("flipflop", "latch"):
            # fixed sequences from (clock at rest, D=0, Q=0) back to it; the behavioural model decides
            # which event moves Q (an arc) and which does not (input energy, capacitance).  "C" is the
            # clock (latch: 1 = open), "D" the data.
            if c.cls == "latch":
                # D up (closed), open: Q up; close; D down (closed), open: Q down; D up, D down while
                # open (D->Q both ways); close; open and close without a change
                steps = "D1 C1 C0 D0 C1 D1 D0 C0 C1 C0"
            elif len(c.edges) == 2:
                # D up, rise: Q up; D down, fall: Q down; rise without change; D up, fall: Q up;
                # D down, rise: Q down; fall without change
                steps = "D1 C1 D0 C0 C1 D1 C0 D0 C1 C0"
            else:
                # D up, both clock edges (one captures: Q up); D down, both edges (Q down); both edges
                # again without a change
                steps = "D1 C1 C0 D0 C1 C0 C1 C0"
            on = 0 if (c.cls == "latch" and c.active == "low") else 1
            for st in steps.split():
                pin = c.clock if st[0] == "C" else c.data
                lvl = int(st[1]) if st[0] == "D" else (int(st[1]) if on else 1 - int(st[1]))
                ev = s.event(pin, lvl, sl, L, role="?", j=j)
                ev["role"] = "arc" if ev["after"] != ev["before"] else ("clk" if pin == c.clock else "din")
        elif c.cls == "pulsegen":
            clk = c.clock
            for e in ("rise", "fall"):
                if s.lv[clk] == (1 if e == "rise" else 0):
                    s.event(clk, 1 - s.lv[clk], sl, L, role="clk", j=j)
                s.event(clk, 1 if e == "rise" else 0, sl, L, role="pulse" if e in c.edges else "clk", j=j)
    return s


def load_axis(cmax, n=7):
    """n loads from cmax/320 to cmax, geometric (the kit's spacing: 0.5 fF .. 160 fF for a x1 output)."""
    return [cmax / 320.0 * (320.0 ** (k / (n - 1))) for k in range(n)] if n > 1 else [cmax]


def _out_meas(deck, name, node, vdd, rising, t_from, t_to, t50, first=True, desc=None):
    """delay (50 %) and 20-80 % transition of the first (or last) output edge in a window; returns names."""
    kw = "rise" if rising else "fall"
    sel = "%s=1" % kw if first else "%s=last" % kw
    desc = desc and "no full %s edge (20-50-80 %%) on %s" % (kw, desc)
    a = deck.m("a%s_50" % name, "when v(%s)=%.6g %s from=%s to=%s" % (node, vdd / 2, sel, fmt_t(t_from), fmt_t(t_to)),
               desc=desc)
    lo, hi = (0.2, 0.8) if rising else (0.8, 0.2)
    b = deck.m("a%s_lo" % name, "when v(%s)=%.6g %s from=%s to=%s" % (node, lo * vdd, sel, fmt_t(t_from), fmt_t(t_to)),
               desc=desc)
    cc = deck.m("a%s_hi" % name, "when v(%s)=%.6g %s from=%s to=%s" % (node, hi * vdd, sel, fmt_t(t_from), fmt_t(t_to)),
                desc=desc)
    dn = deck.m("d%s" % name, "param='%s-%.9e'" % (a, t50))
    tn = deck.m("t%s" % name, "param='%s-%s'" % (cc, b))
    return dn, tn


def tables(cell, corner, slews=KIT_SLEWS, loads=None, workdir=None, progress=None,
           parts=((0, 4, 50e-12), (4, 99, 50e-12))):
    """NLDM tables of every arc.  Returns dict:
      arcs: list of {from, to, kind (combinational|edge|pulse), from_dir, to_dir, when,
                     delay[j][k], transition[j][k], energy[j][k]}  (pulse arcs: first/second[_tr])
      pin_cap: {pin: {rise, fall}} (F), pin_energy: {pin: {rise: [j], fall: [j]}} (J, no output change)
    One instance per load, all driven by the same event sequence (every slew in turn).  The loads are
    split in decks run side by side (parts: load index from, to, largest time step): the small loads
    with short slots, the large loads with long ones.  The time step comes from the truncation-error
    control (ngdeck.TIMING_OPTIONS), not from the maximum step.
    Energies are internal energies: supply energy of the event minus 1/2 C_load vdd^2 per output
    transition on the external load (the kit's convention); an arc's energy also leaves out its related pin's
    own energy for that edge where the pin has one (pin_energy), which a power tool adds on every pin edge."""
    if loads is None:
        axes = {o: load_axis(cell.max_loads[o]) for o in cell.outputs}
    elif isinstance(loads, dict):
        axes = loads
    else:
        axes = {o: list(loads) for o in cell.outputs}
    nl = len(axes[cell.outputs[0]])
    vdd = ngdeck.CORNERS[corner][2]
    workdir = workdir or "build/char/%s/%s" % (cell.name, corner)
    if cell.cls == "pulsegen" and cell.pulse_c:
        P, C, mid = cell.pulse, cell.pulse_c, nl // 2
        groups = [("P", {P: axes[P][k], C: axes[C][mid]}, k) for k in range(nl)] + \
                 [("C", {P: axes[P][mid], C: axes[C][k]}, k) for k in range(nl)]
    else:
        groups = [("L", {o: axes[o][k] for o in cell.outputs}, k) for k in range(nl)]
    steps = [tm for lo, hi, tm in parts if any(lo <= g[2] < hi for g in groups)]
    parts = [[g for g in groups if lo <= g[2] < hi] for lo, hi, tm in parts]
    parts = [p for p in parts if p]
    factor = [1.0] * len(parts)
    for attempt in range(4):
        built = []
        for pi, part in enumerate(parts):
            cmax = max(max(g[1].values()) for g in part)
            seq = plan_events(cell, slews, settle_guess(cell, corner, cmax) * factor[pi],
                              settle_guess(cell, corner, 0) * factor[pi])
            d = Deck("tables%d_%s_%s%s" % (pi, cell.name, corner, "_x%g" % factor[pi] if factor[pi] != 1 else ""),
                     corner, cell.netlists, seq.t + 0.2e-9, tmax=steps[pi],
                     title="NLDM tables of %s, load index %s" % (cell.name, " ".join(str(g[2]) for g in part)))
            meas = _table_meas(cell, d, seq, part, vdd)
            built.append((d, seq, part, meas))
        res = run_decks([b[0] for b in built], workdir, progress, allow_missing=True)
        retry = False
        for pi, ((d, seq, part, meas), (vals, info)) in enumerate(zip(built, res)):
            bad = _unsettled(seq, part, vals, vdd)
            if not bad and info.get("missing"):
                raise DeckError(info["missing"])
            if bad:
                if attempt == 3:
                    raise DeckError("%s %s: outputs not settled or wrong at the end of a slot even with %gx the "
                                    "settling time: %s (deck %s)" % (cell.name, corner, factor[pi], "; ".join(bad[:3]), d.name))
                factor[pi] *= 2
                retry = True
                print("char: %s %s: %s: not settled at the end of a slot (%s%s); doubling the slot time"
                      % (cell.name, corner, d.name, bad[0], "; some .meas without a value" if info.get("missing") else ""),
                      file=__import__("sys").stderr)
        if not retry:
            break
    return _collect_tables(cell, corner, slews, axes, vdd, built, res)


def _table_meas(cell, d, seq, part, vdd):
    meas = []
    for (g, load, k) in part:
        tag = "%s%d" % (g.lower(), k)
        nets = {p: "%s_%s" % (p.lower(), tag) for p in cell.inputs + cell.outputs}
        vs = cell.instance(d, tag, nets, load)
        for p in cell.inputs:
            d.add("Vin_%s_%s %s 0 %s" % (p.lower(), tag, nets[p], seq.waves[p].pwl()))
        for ei, ev in enumerate(seq.events):
            pre = "%s_%d" % (tag, ei)
            for o, v in ev["after"].items():
                d.m("s%s_%s" % (pre, o.lower()), "find v(%s) at=%s" % (nets[o], fmt_t(ev["end"] - 0.02e-9)))
            if ev["role"] == "set":
                continue
            e_name = d.m("e%s" % pre, "integ i(%s) from=%s to=%s" % (vs, fmt_t(ev["start"]), fmt_t(ev["end"])))
            # the same without the last 30 % of the time after the input ramp: internal nodes (a pulse)
            # must be quiet by then
            ramp_end = ev["t50"] + ev["slew"] / 1.2
            d.m("f%s" % pre, "integ i(%s) from=%s to=%s" % (vs, fmt_t(ev["start"]),
                                                          fmt_t(ev["end"] - 0.3 * (ev["end"] - ramp_end))))
            q_name = d.m("q%s" % pre, "integ i(vin_%s_%s) from=%s to=%s" % (ev["pin"].lower(), tag,
                                                                             fmt_t(ev["start"]), fmt_t(ev["end"])))
            if cell.cls != "combinational" and cell.clock_c and ev["pin"] == cell.clock:
                # the complement pin moves with the clock: its own charge, for its capacitance
                ev.setdefault("qc", {})[tag] = d.m("qc%s" % pre, "integ i(vin_%s_%s) from=%s to=%s" % (
                    cell.clock_c.lower(), tag, fmt_t(ev["start"]), fmt_t(ev["end"])))
            outs = {}
            t_from, t_to = ev["t50"] - ev["slew"] / 1.2 - 0.05e-9, ev["end"] - 0.02e-9
            what = lambda o: "%s after %s %s (slew %.4g ns; loads %s)" % (
                o, ev["pin"], ev["dir"], ev["slew"] * 1e9, ", ".join("%s=%.3g fF" % (x, load[x] * 1e15) for x in sorted(load)))
            if ev["role"] == "arc":
                for o in ev["after"]:
                    if ev["after"][o] != ev["before"][o]:
                        outs[o] = _out_meas(d, "%s_%s" % (pre, o.lower()), nets[o], vdd, ev["after"][o] == 1,
                                            t_from, t_to, ev["t50"], desc=what(o))
            elif ev["role"] == "pulse":
                for o in (cell.pulse, cell.pulse_c):
                    if o:
                        first_rising = o == cell.pulse
                        outs[o] = (_out_meas(d, "%s_%s_a" % (pre, o.lower()), nets[o], vdd, first_rising, t_from,
                                             t_to, ev["t50"], desc=what(o) + " (pulse start)"),
                                   _out_meas(d, "%s_%s_b" % (pre, o.lower()), nets[o], vdd, not first_rising, t_from,
                                             t_to, ev["t50"], desc=what(o) + " (pulse end)"))
            meas.append(((g, load, k), ev, e_name, q_name, outs))
    return meas


def _unsettled(seq, part, vals, vdd):
    """outputs within SETTLED of their rail at the end of every slot, and the supply energy of the last
    30 % of the time after the input ramp below 3 % of the slot's energy (+0.2 fJ): nothing inside is
    still switching."""
    bad = []
    for (g, load, k) in part:
        tag = "%s%d" % (g.lower(), k)
        for ei, ev in enumerate(seq.events):
            e, f = vals.get("e%s_%d" % (tag, ei)), vals.get("f%s_%d" % (tag, ei))
            if e is not None and f is not None and abs(e - f) * vdd > 0.03 * abs(e * vdd) + 0.2e-15:
                bad.append("supply still delivering %.3g fJ at the end of the slot after %s %s (%.3g fJ in all)"
                           % (abs(e - f) * vdd * 1e15, ev["pin"], ev["dir"], abs(e) * vdd * 1e15))
            for o, v in ev["after"].items():
                x = vals.get("s%s_%d_%s" % (tag, ei, o.lower()))
                if x is None or abs(x - v * vdd) > SETTLED * vdd:
                    bad.append("%s=%s V at %.4g ns, expected %d, load %.3g fF" % (o, x, ev["end"] * 1e9, v,
                                                                              load[o] * 1e15))
    return bad


def _collect_tables(cell, corner, slews, loads, vdd, built, res):
    nl, ns = len(list(loads.values())[0]), len(slews)
    arcs, pin_e, cq = {}, {}, {}
    jm = min(3, ns - 1)

    def internal_of(vals, ev, load, e_name, outs):
        energy = -vals[e_name] * vdd
        n_tr = {o: (2 if ev["role"] == "pulse" else 1) for o in outs}
        return energy - sum(0.5 * load[o] * vdd * vdd * n for o, n in n_tr.items())

    # An input pin's own energy: its edges that move no output, taken where the cell is at rest (the event before
    # moved no output either); an edge right after a change (a latch closing on the value it just took) also pays
    # the end of that change, which goes to the change's arcs below.  Without an edge at rest, every edge of the pin.
    for (d, seq, part, meas), (vals, info) in zip(built, res):
        moved = {}
        for (g, load, k), ev, e_name, q_name, outs in meas:
            after_change, moved[(g, k)] = moved.get((g, k), False), ev["role"] in ("arc", "pulse")
            if ev["role"] in ("clk", "din", "pin") and g in ("L", "P") and k == 0:
                pin_e.setdefault(ev["pin"], {}).setdefault(ev["dir"], {}).setdefault(ev["j"], []).append(
                    (after_change, internal_of(vals, ev, load, e_name, outs)))
    pin_energy = {p: {dr: [None] * ns for dr in dd} for p, dd in pin_e.items()}
    for p, dd in pin_e.items():
        for dr, per_j in dd.items():
            for j, lst in per_j.items():
                xs = [x for after, x in lst if not after] or [x for after, x in lst]
                pin_energy[p][dr][j] = sum(xs) / len(xs)

    for (d, seq, part, meas), (vals, info) in zip(built, res):
        pending = {}                               # per instance: the arcs' (grid, j, k, energy) since the last rest
        for (g, load, k), ev, e_name, q_name, outs in meas:
            j = ev["j"]
            internal = internal_of(vals, ev, load, e_name, outs)
            if g in ("L", "P") and k == 0 and j == jm:
                quiet = ev["role"] in ("clk", "din", "pin")
                cq.setdefault((ev["pin"], ev["dir"]), []).append((quiet, abs(vals[q_name]) / vdd))
                qc = ev.get("qc", {}).get("%s%d" % (g.lower(), k))
                if qc:
                    cdir = "fall" if ev["dir"] == "rise" else "rise"
                    cq.setdefault((cell.clock_c, cdir), []).append((quiet, abs(vals[qc]) / vdd))
            if ev["role"] in ("clk", "din", "pin"):
                changed = pending.pop((g, k), [])
                if changed:                        # the end of those changes, beyond the pin's own energy at rest
                    rest = pin_energy.get(ev["pin"], {}).get(ev["dir"], [None] * ns)[j]
                    if rest is None:
                        raise DeckError("%s %s: no %s %s edge at slew %d measured on the first load, whose energy "
                                        "an edge after a change is compared with" % (cell.name, corner, ev["pin"], ev["dir"], j))
                    extra = (internal - rest) / len(changed)
                    for grid, jj, kk, e in changed:
                        _put(grid, jj, kk, e + extra)
                continue
            for o, names in outs.items():
                if ev["role"] == "pulse":
                    if (g == "P" and o != cell.pulse) or (g == "C" and o != cell.pulse_c):
                        continue
                    (d1, t1), (d2, t2) = names
                    key = (ev["pin"], o, "pulse", ev["dir"])
                    a = arcs.setdefault(key, {"from": ev["pin"], "to": o, "kind": "pulse", "from_dir": ev["dir"],
                                              "first": _grid(ns, nl), "second": _grid(ns, nl),
                                              "first_tr": _grid(ns, nl), "second_tr": _grid(ns, nl),
                                              "energy": _grid(ns, nl)})
                    _put(a["first"], j, k, vals[d1]); _put(a["first_tr"], j, k, vals[t1])
                    _put(a["second"], j, k, vals[d2]); _put(a["second_tr"], j, k, vals[t2])
                    if o == cell.pulse:                # the clock event's whole energy sits on the pulse output
                        pending.setdefault((g, k), []).append((a["energy"], j, k, internal))
                    else:
                        _put(a["energy"], j, k, 0.0)
                    continue
                dn, tn = names
                odir = "rise" if ev["after"][o] else "fall"
                kind = "combinational" if cell.cls == "combinational" or ev["pin"] == cell.data else "edge"
                when = ev.get("when") or {}
                key = (ev["pin"], o, kind, ev["dir"], odir, tuple(sorted(when.items())))
                a = arcs.setdefault(key, {"from": ev["pin"], "to": o, "kind": kind, "from_dir": ev["dir"],
                                          "to_dir": odir, "when": when, "delay": _grid(ns, nl),
                                          "transition": _grid(ns, nl), "energy": _grid(ns, nl)})
                _put(a["delay"], j, k, vals[dn])
                _put(a["transition"], j, k, vals[tn])
                pending.setdefault((g, k), []).append((a["energy"], j, k, internal))
        for changed in pending.values():           # changes the sequence ends on: no edge at rest after them
            for grid, jj, kk, e in changed:
                _put(grid, jj, kk, e)
    pin_cap = {}
    for (p, dr), lst in sorted(cq.items()):
        xs = [x for q, x in lst if q] or [x for q, x in lst]
        pin_cap.setdefault(p, {})[dr] = sum(xs) / len(xs)
    # A power tool counts an input pin's own energy (its internal_power, edges that move no output) at every edge of
    # the pin, and an arc's energy at every output transition it causes: the arc keeps what its event costs beyond
    # the related pin's own energy for that edge, so that the two add up to the event once.
    for a in arcs.values():
        own = pin_energy.get(a["from"], {}).get(a["from_dir"])
        if own is None:
            continue
        for j, row in enumerate(a["energy"]):
            if own[j] is None:
                raise DeckError("%s %s: no %s %s edge that moves no output at slew %d, whose energy the arc %s->%s "
                                "must leave out" % (cell.name, corner, a["from"], a["from_dir"], j, a["from"], a["to"]))
            a["energy"][j] = [None if x is None else x - own[j] for x in row]
    out = {"slews": list(slews), "loads": {o: list(v) for o, v in loads.items()}, "arcs": [], "pin_cap": pin_cap, "pin_energy": pin_energy,
           "decks": [{"name": d.name, "wall_s": round(info["wall_s"], 2), "cached": info["cached"]}
                     for (d, _, _, _), (_, info) in zip(built, res)]}
    for key in sorted(arcs, key=lambda k: tuple(str(x) for x in k)):
        a = arcs[key]
        for nm, g in a.items():
            if isinstance(g, list) and g and isinstance(g[0], list) and any(x is None for row in g for x in row):
                raise DeckError("%s %s: arc %s->%s table %s has holes" % (cell.name, corner, a["from"], a["to"], nm))
        out["arcs"].append(a)
    return out


def _grid(ns, nl):
    return [[None] * nl for _ in range(ns)]


def _put(g, j, k, v):
    g[j][k] = v if g[j][k] is None else max(g[j][k], v)


# ---- constraints: pass/fail sweeps ---------------------------------------------------------------
class Experiment:
    """One pass/fail trial: a stretch of stimulus on the single sweep instance, a reference time,
    the output that must end at `v`, and the window in which its last 50 % crossing is measured."""
    __slots__ = ("point", "x", "events", "t_ref", "out", "v", "w_from", "w_to", "t_sample", "count")

    def __init__(self, **kw):
        for k in self.__slots__:
            setattr(self, k, kw.get(k))


def _constraint_points(cell, slews3):
    """the sweep points: (kind, edge, data dir, data slew index, clock slew index)."""
    pts = []
    c = cell
    if c.cls in ("flipflop", "latch"):
        edges = c.edges if c.cls == "flipflop" else ["fall" if c.active == "high" else "rise"]  # closing edge
        for kind in ("setup", "hold"):
            for e in edges:
                for v in (1, 0):
                    for jd in range(len(slews3)):
                        for jc in range(len(slews3)):
                            pts.append((kind, e, v, jd, jc))
    # minimum pulse width: per clock polarity (latch: the active level only), and for a latch or flip-flop per
    # captured value (a 0 can need a wider pulse than a 1: the Liberty keeps the larger); a pulse generator's
    # trial captures nothing (its point keeps v = 1)
    if c.cls == "latch":
        pols = ["high" if c.active == "high" else "low"]
    else:
        pols = ["high", "low"]
    for pol in pols:
        for v in ((1, 0) if c.cls in ("flipflop", "latch") else (1,)):
            for jc in range(len(slews3)):
                pts.append(("mpw", pol, v, 0, jc))
    return pts


def _hp(cell, ds, cs):
    """clock phase of a constraint trial: the spec's lib_half_period (or 1.6x the cell's settle time, if
    longer), x1.8 at the slow corners (as the settle time), plus room for both ramps."""
    base = max(cell.half_period, 1.6 * max(cell.settle, {"pulsegen": 1.2e-9}.get(cell.cls, 0.4e-9)))
    return base * cell.corner_factor + 2.0 * (ds + cs)


def _x_range(cell, pt, slews3):
    kind, e, v, jd, jc = pt
    ds, cs = slews3[jd], slews3[jc]
    H = _hp(cell, ds, cs)
    if kind == "mpw":
        return (cs / 0.6 + 0.005e-9, 0.8 * H)
    rd = ds / 1.2
    if kind == "setup":
        return (-0.4 * H, 0.8 * H)
    return (-0.8 * H + 2 * rd + 0.05e-9, 0.8 * H)


class _Runner:
    """one instance that runs experiments back to back (clock, data, complement)."""

    def __init__(self, cell):
        self.c = cell
        self.seq = Seq(cell)

    def clock_edge(self, t50, level, slew):
        c = self.c
        s = self.seq
        s.waves[c.clock].edge(t50, level, slew)
        s.lv[c.clock] = level
        if c.clock_c:
            s.waves[c.clock_c].edge(t50, 1 - level, slew)
            s.lv[c.clock_c] = 1 - level

    def data_edge(self, t50, level, slew):
        s = self.seq
        s.waves[self.c.data].edge(t50, level, slew)
        s.lv[self.c.data] = level

    def experiment(self, pt, x, slews3):
        """append one trial; returns Experiment."""
        c, s = self.c, self.seq
        kind, e, v, jd, jc = pt
        ds, cs = slews3[jd], slews3[jc]
        H = _hp(c, ds, cs)
        T = s.t
        clk_lv = lambda: s.lv[c.clock]
        if c.cls == "pulsegen":
            # clock pulse of width x (high or low); the second edge must still make its own pulse
            first = 1 if e == "high" else 0
            if clk_lv() == first:
                self.clock_edge(T + 0.3 * H, 1 - first, INIT_SLEW)
            t1 = T + H
            self.clock_edge(t1, first, cs)
            self.clock_edge(t1 + x, 1 - first, cs)
            s.t = t1 + x + H
            return Experiment(point=pt, x=x, t_ref=t1 + x, out=c.pulse, v=0, w_from=t1 - 0.2 * H,
                              w_to=s.t - 0.05e-9, t_sample=s.t - 0.05e-9, count=2)
        nv = 1 - v
        if c.cls == "latch":
            on = 1 if c.active == "high" else 0
            # init: open with D = !v, close
            if s.lv[c.clock] == on:
                self.clock_edge(T + 0.1 * H, 1 - on, INIT_SLEW)
            if s.lv[c.data] != nv:
                self.data_edge(T + 0.2 * H, nv, INIT_SLEW)
            self.clock_edge(T + 0.4 * H, on, INIT_SLEW)
            self.clock_edge(T + 0.9 * H, 1 - on, INIT_SLEW)
            if kind == "mpw":
                self.data_edge(T + 1.2 * H, v, ds)
                t_o = T + 2 * H
                self.clock_edge(t_o, on, cs)
                self.clock_edge(t_o + x, 1 - on, cs)
                s.t = t_o + x + H
                return Experiment(point=pt, x=x, t_ref=t_o, out=c.q, v=v, w_from=t_o - 0.05e-9,
                                  w_to=s.t - 0.1e-9, t_sample=s.t - 0.1e-9)
            t_o, t_c = T + 1.4 * H, T + 2.4 * H          # open for H; D moves in (t_o, t_c + 0.9 H)
            self.clock_edge(t_o, on, cs)
            if kind == "setup":
                t_d = t_c - x
                self.data_edge(t_d, v, ds)
                self.clock_edge(t_c, 1 - on, cs)
                s.t = t_c + 0.9 * H
                return Experiment(point=pt, x=x, t_ref=t_d, out=c.q, v=v, w_from=t_o, w_to=s.t - 0.1e-9,
                                  t_sample=s.t - 0.1e-9)
            t_d = t_o + 0.05 * H
            self.data_edge(t_d, v, ds)
            self.clock_edge(t_c, 1 - on, cs)
            self.data_edge(t_c + x, nv, ds)
            s.t = max(t_c + 0.9 * H, t_c + x + ds / 1.2 + 0.2e-9)
            return Experiment(point=pt, x=x, t_ref=t_d, out=c.q, v=v, w_from=t_o, w_to=s.t - 0.1e-9,
                              t_sample=s.t - 0.1e-9)
        # flipflop: clock edges every H from T + H; D = !v before the init capture
        act = c.edges
        t = T
        if s.lv[c.data] != nv:
            self.data_edge(T + 0.3 * H, nv, INIT_SLEW)
        captured = False
        if kind == "mpw":
            first = 1 if e == "high" else 0              # pulse level
            cap_first = ("rise" if first else "fall") in act
            # bring the clock to the level before the pulse, with one capture of !v on the way
            while True:
                t += H
                lvl = 1 - clk_lv()
                kd = "rise" if lvl else "fall"
                self.clock_edge(t, lvl, INIT_SLEW)
                captured |= kd in act
                if captured and clk_lv() == 1 - first:
                    break
            if cap_first:
                self.data_edge(t + 0.5 * H, v, INIT_SLEW)
                t1 = t + H
                self.clock_edge(t1, first, cs)
                self.clock_edge(t1 + x, 1 - first, cs)
                t_ref = t1
            else:                                        # capture at the end of the pulse
                t1 = t + H
                self.clock_edge(t1, first, cs)
                self.data_edge(t1 - 0.5 * H, v, INIT_SLEW)  # well before; the pulse edge is not active
                self.clock_edge(t1 + x, 1 - first, cs)
                t_ref = t1 + x
            s.t = t1 + x + 0.9 * H
            return Experiment(point=pt, x=x, t_ref=t_ref, out=c.q, v=v, w_from=t_ref - 0.05e-9,
                              w_to=s.t - 0.1e-9, t_sample=s.t - 0.1e-9)
        pre = 0 if e == "rise" else 1
        while True:
            t += H
            lvl = 1 - clk_lv()
            kd = "rise" if lvl else "fall"
            self.clock_edge(t, lvl, INIT_SLEW if not captured else cs)
            captured |= kd in act
            if captured and clk_lv() == pre:
                break
        t_e = t + 2 * H                                  # D moves in (t, t_e + H)
        if kind == "setup":
            self.data_edge(t_e - x, v, ds)
        else:
            self.data_edge(t_e - 0.9 * H, v, ds)
            self.data_edge(t_e + x, nv, ds)
        self.clock_edge(t_e, 1 - pre, cs)
        s.t = max(t_e + 0.9 * H, t_e + x + ds / 1.2 + 0.2e-9)
        return Experiment(point=pt, x=x, t_ref=t_e, out=c.q, v=v, w_from=t_e - 0.05e-9,
                          w_to=s.t - 0.1e-9, t_sample=s.t - 0.1e-9)


SWEEP_OPTIONS = "reltol=1e-4 trtol=1"


def _sweep_decks(cell, corner, trials, slews3, tag, parts=1, tmax=200e-12):
    """trials: list of (pt, x).  Returns decks and experiment lists (fixed chunking: deterministic)."""
    decks = []
    vdd = ngdeck.CORNERS[corner][2]
    chunk = max(1, -(-len(trials) // parts))          # a fixed number of decks per round
    for ci in range(0, len(trials), chunk):
        r = _Runner(cell)
        exps = [r.experiment(pt, x, slews3) for pt, x in trials[ci:ci + chunk]]
        # a looser error control than the tables (SWEEP_OPTIONS): on standin_pdet it moved the trial delays
        # by 0.6 ps on average (4.5 ps at most) against reltol=3e-5, at 0.7x the time; the default
        # (1e-3, trtol 7) moved them by 30 ps on average
        d = Deck("%s_%s_%s_%d" % (tag, cell.name, corner, ci // chunk), corner, cell.netlists, r.seq.t + 0.1e-9,
                 tmax=tmax, title="constraint sweep of %s" % cell.name, options=SWEEP_OPTIONS)
        nets = {p: p.lower() + "_s" for p in cell.inputs + cell.outputs}
        cell.instance(d, "s", nets, {o: cell.max_loads[o] / 32.0 for o in cell.outputs})
        for p in cell.inputs:
            d.add("Vin_%s %s 0 %s" % (p.lower(), nets[p], r.seq.waves[p].pwl()))
        for i, x in enumerate(exps):
            rising = x.v == 1
            kw = ("rise" if rising else "fall") if x.count is None else "rise"
            which = "last" if x.count is None else str(x.count)
            if x.count is not None:
                # pulse generator: the x.count-th rising edge of the pulse in the window
                a = d.m("ox%d" % i, "when v(%s)=%.6g rise=%s from=%s to=%s" % (nets[x.out], vdd / 2, which,
                                                                               fmt_t(x.w_from), fmt_t(x.w_to)))
            else:
                a = d.m("ox%d" % i, "when v(%s)=%.6g %s=last from=%s to=%s" % (nets[x.out], vdd / 2, kw,
                                                                               fmt_t(x.w_from), fmt_t(x.w_to)))
            d.m("om%d" % i, "param='%s-%.9e'" % (a, x.t_ref))
            d.m("fs%d" % i, "find v(%s) at=%s" % (nets[x.out], fmt_t(x.t_sample)))
        decks.append((d, exps))
    return decks


def _evaluate(cell, corner, decks, results):
    vdd = ngdeck.CORNERS[corner][2]
    out = []
    for (d, exps), (vals, info) in zip(decks, results):
        for i, x in enumerate(exps):
            m = vals.get("om%d" % i)
            fin = vals["fs%d" % i]
            ok_final = abs(fin - x.v * vdd) < 0.1 * vdd
            out.append((x.point, x.x, m if ok_final else None, fin))
    return out


def largest_offset(trials):
    """the trial (offset, delay) of the largest offset: its delay is the constraint point's nominal delay"""
    return max(trials)


def passing_bracket(trials, lim):
    """(last failing offset, least passing offset) of one constraint point's trials [(offset, delay or None)] in
    any order: the least offset above which every trial passes (a delay, not None, of at most lim), and the
    failing trial just below it (None when every trial passes)"""
    h = sorted(trials)
    passed = [m is not None and m <= lim for x, m in h]
    k = len(h) - 1
    while k > 0 and passed[k - 1]:
        k -= 1
    return (h[k - 1][0] if k else None), h[k][0]


def constraints(cell, corner, slews3=CONSTRAINT_SLEWS, workdir=None, progress=None, rounds=(5, 4, 4, 4)):
    """setup/hold/min pulse width by pass/fail sweeps.  A trial passes if the output ends at the right
    rail and its last 50 % crossing comes no later than PUSHOUT x the nominal delay (the delay at the
    largest offset of round 1, which must pass).  Each round puts n points strictly inside the bracket
    (last fail, first pass) of the previous one; setup and hold are then interpolated on the delay
    between the final bracket ends (or the passing end, if the failing end never switched), a minimum
    pulse width is the bracket's passing end plus its width."""
    workdir = workdir or "build/char/%s/%s" % (cell.name, corner)
    cell.corner_factor = corner_factor(corner)
    pts = _constraint_points(cell, slews3)
    nominal, hist, bracket = {}, {p: [] for p in pts}, {}
    for r, n in enumerate(rounds):
        trials = []
        for p in pts:
            if r == 0:
                lo, hi = _x_range(cell, p, slews3)
                xs = [lo + (hi - lo) * i / (n - 1) for i in range(n)]
            else:
                f, ps = bracket[p]
                if f is None:
                    continue
                xs = [f + (ps - f) * (i + 1) / (n + 1) for i in range(n)]
            trials += [(p, round(x, 15)) for x in xs]
        decks = _sweep_decks(cell, corner, trials, slews3, "sweep%d" % (r + 1))
        res = run_decks([d for d, _ in decks], workdir, progress)
        for pt, x, m, fin in _evaluate(cell, corner, decks, res):
            hist[pt].append((x, m))
        for p in pts:
            if r > 0 and bracket[p][0] is None:
                continue
            if r == 0:
                top = largest_offset(hist[p])
                if top[1] is None:
                    raise DeckError("%s %s: %s %s%s: no capture even at the largest offset %.3g ns "
                                    "(the cell does not work in this experiment, or lib_half_period is too short)"
                                    % (cell.name, corner, p[0], p[1], "" if cell.cls == "pulsegen" else " D%s" % ("rise" if p[2] else "fall"),
                                       top[0] * 1e9))
                nominal[p] = top[1]
            f, ps = passing_bracket(hist[p], PUSHOUT * nominal[p])
            if f is None and p[0] == "mpw":
                bracket[p] = (None, ps)          # passes down to the narrowest full-swing pulse (slew/0.6)
                continue
            if f is None:
                raise DeckError("%s %s: %s point %s passes over the whole search range (down to %.3g ns): "
                                "widen it (lib_half_period)" % (cell.name, corner, p[0], p, ps * 1e9))
            bracket[p] = (f, ps)
    result = {}
    for p in pts:
        h = dict(hist[p])
        f, ps = bracket[p]
        if f is None:
            result[p] = {"value": ps, "nominal_delay": nominal[p], "bracket": [ps, ps], "slew_limited": True}
            continue
        mf, mp = h[f], h[ps]
        lim = PUSHOUT * nominal[p]
        x = ps
        if p[0] == "mpw":
            # a minimum pulse width: the narrowest pulse seen to pass plus the final bracket's width.  The delay
            # climbs steeply and not linearly as the pulse narrows, so a width between the ends is one no trial
            # showed to work; and the trial's own history (the time since the write of !v, the solver's
            # tolerances) moves the edge by a fraction of a picosecond: a bench of its own (the case
            # c-plat-mpw0) needed about 0.5 to 1 ps more than the passing end.  The bracket's width is the search's
            # resolution, kept as the margin.
            x = ps + (ps - f)
        elif mf is not None and mf > lim and mf > mp:
            x = ps - (ps - f) * (lim - mp) / (mf - mp)       # setup, hold: the delay reaches the limit between f and ps
        result[p] = {"value": x, "nominal_delay": nominal[p], "bracket": [f, ps]}
    return {"slews": list(slews3), "points": result}


# ---- leakage -------------------------------------------------------------------------------------
def leakage_states(cell):
    c = cell
    if c.cls == "combinational":
        return [dict(zip(c.inputs, st)) for st in itertools.product((0, 1), repeat=len(c.inputs))]
    if c.cls == "pulsegen":
        return [{c.clock: 0}, {c.clock: 1}]
    sts = []
    for clk in (0, 1):
        for dv in (0, 1):
            for q in (0, 1):
                st = {c.clock: clk, c.data: dv, "Q": q}
                if c.cls == "latch" and clk == (1 if c.active == "high" else 0) and q != dv:
                    continue
                sts.append(st)
    return sts


def leakage(cell, corner, workdir=None, progress=None, hold=200e-6, doublings=3):
    """leakage_once() with the hold doubled (up to `doublings` times) while some state's current is still
    moving by more than the criterion over the second half of the hold: the criterion stays; only the
    wait grows (rebank_plat_1 at tt: 3.48 pA at 100 us, 3.35 at 200 us, 3.28 at 400 us, 3.23 at 1.6 ms)."""
    for k in range(doublings + 1):
        try:
            return leakage_once(cell, corner, workdir, progress, hold * 2 ** k)
        except DeckError as e:
            if "still moving" not in str(e) or k == doublings:
                raise


def leakage_once(cell, corner, workdir=None, progress=None, hold=200e-6):
    """static supply power of every stable state.  One instance per state: the state is written in the
    first nanoseconds (inputs, clock pulses), then held for `hold`; the supply current is read at the
    end.  After a clock edge some internal nodes relax through subthreshold currents for tens of
    microseconds (the current 200 ns after the edge was still 5-20x the final one), so the hold is long
    and the run checks that the current changed by < 2 % over the second half of it.  gear integration
    (no trapezoidal ringing over the long steps), gmin and abstol far below the pA currents.
    Returns list of ({pin: level, 'Q': level}, watts)."""
    vdd = ngdeck.CORNERS[corner][2]
    c = cell
    states = leakage_states(cell)
    d = Deck("leak_%s_%s%s" % (cell.name, corner, "" if hold == 200e-6 else "_%dus" % round(hold * 1e6)), corner,
             cell.netlists, hold, tmax=hold / 50,
             title="leakage of %s" % cell.name, options="method=gear gmin=1e-15 abstol=1e-15")
    for i, st in enumerate(states):
        r = _Runner(c)
        s = r.seq
        t = 0.5e-9
        if c.cls == "combinational":
            for p, v in st.items():
                if v:
                    s.waves[p].edge(t, 1, INIT_SLEW)
        elif c.cls == "pulsegen":
            if st[c.clock]:
                r.clock_edge(t, 1, INIT_SLEW)
        else:
            q = st["Q"]
            if q:
                r.data_edge(t, 1, INIT_SLEW)
            t += 1e-9
            if c.cls == "latch":
                on = 1 if c.active == "high" else 0
                if s.lv[c.clock] != on:
                    r.clock_edge(t, on, INIT_SLEW); t += 2e-9
                r.clock_edge(t, 1 - on, INIT_SLEW); t += 2e-9
            else:
                lvl = 1 if c.edges[0] == "rise" else 0
                if s.lv[c.clock] == lvl:
                    r.clock_edge(t, 1 - lvl, INIT_SLEW); t += 2e-9
                r.clock_edge(t, lvl, INIT_SLEW); t += 2e-9
            if s.lv[c.clock] != st[c.clock]:
                r.clock_edge(t, st[c.clock], INIT_SLEW); t += 2e-9
            if s.lv[c.data] != st[c.data]:
                r.data_edge(t, st[c.data], INIT_SLEW); t += 2e-9
        tag = "k%d" % i
        nets = {p: "%s_%s" % (p.lower(), tag) for p in c.inputs + c.outputs}
        vs = c.instance(d, tag, nets, {o: 1e-15 for o in c.outputs})
        for p in c.inputs:
            d.add("Vin_%s_%s %s 0 %s" % (p.lower(), tag, nets[p], s.waves[p].pwl()))
        if "Q" in st:
            d.m("lq%d" % i, "find v(%s) at=%s" % (nets[c.q], fmt_t(hold)))
        d.m("l%d" % i, "find i(%s) at=%s" % (vs, fmt_t(hold)))
        d.m("lh%d" % i, "find i(%s) at=%s" % (vs, fmt_t(hold / 2)))
    (vals, info), = run_decks([d], workdir or "build/char/%s/%s" % (cell.name, corner), progress)
    out = []
    for i, st in enumerate(states):
        if "Q" in st:
            qv = vals["lq%d" % i]
            if abs(qv - st["Q"] * vdd) > 0.1 * vdd:
                raise DeckError("%s %s: leakage state %s did not hold (Q = %.3f V)" % (cell.name, corner, st, qv))
        i1, i2 = vals["lh%d" % i], vals["l%d" % i]
        if abs(i2 - i1) > 0.02 * abs(i2) + 0.05e-12:
            raise DeckError("%s %s: leakage of state %s still moving at the end of the hold of %g us (%.4g A -> %.4g A)"
                            % (cell.name, corner, st, hold * 1e6, -i1, -i2))
        out.append((st, -i2 * vdd))
    return out


# ---- one arc at one point (interpolation check) ---------------------------------------------------
def arc_point(cell, corner, pin, out, slew, load, workdir=None, progress=None):
    """every arc pin -> out at one (slew, load): reuses the table machinery with a single slew and a single
    load on `out`.  The other outputs get the load they had in the tables: a pulse generator's other output
    its middle load, any other cell's the same geometric position on its own axis (between load points 4 and
    5, like the checked load).  Returns the arcs as tables() gives them, each table reduced to its one value
    (delay, transition, energy; a pulse arc: first, second, first_tr, second_tr, energy)."""
    loads = {}
    for o in cell.outputs:
        ax = load_axis(cell.max_loads[o])
        if o == out:
            loads[o] = [load]
        elif cell.cls == "pulsegen":
            loads[o] = [ax[len(ax) // 2]]
        else:
            loads[o] = [(ax[3] * ax[4]) ** 0.5]
    t = tables(cell, corner, slews=[slew], loads=loads, workdir=workdir, progress=progress)
    return [{k: (v[0][0] if isinstance(v, list) else v) for k, v in a.items()}
            for a in t["arcs"] if a["from"] == pin and a["to"] == out]


# ---- comparison helpers (side-by-side reports) ----------------------------------------------------
def clk_to_q(cell, corner, slew=0.05e-9, load=5e-15, workdir=None):
    """clock->Q delay and output transition for every active edge and Q direction at one point."""
    return clk_to_q_of_arcs(arc_point(cell, corner, cell.clock, cell.q if cell.cls != "pulsegen" else cell.pulse,
                                      slew, load, workdir))


def clk_to_q_of_arcs(arcs):
    """clk_to_q's entries from the clock arcs of one point (arc_point's dicts): per clock edge and Q direction
    (a pulse: its first and second edge) the delay and the transition"""
    res = {}
    for a in arcs:
        if a["kind"] == "pulse":
            for k in ("first", "second"):
                res[(a["from_dir"], k)] = (a[k], a[k + "_tr"])
            continue
        key = (a["from_dir"], a["to_dir"])
        d, tr = a["delay"], a["transition"]
        if key in res:                       # arcs that differ only in the side inputs' state: the worst
            d = max(d, res[key][0])
            tr = max(tr, res[key][1])
        res[key] = (d, tr)
    return {"%s->%s" % k: {"delay": v[0], "transition": v[1]} for k, v in sorted(res.items())}


def setup_hold(cell, corner, slew=0.05e-9, workdir=None, rounds=(5, 4, 4, 4)):
    """setup and hold for every active edge and data direction at one (data, clock) slew."""
    r = constraints(cell, corner, slews3=[slew], workdir=workdir, rounds=rounds)
    out = {}
    for (kind, e, v, jd, jc), x in sorted(r["points"].items()):
        name = "%s_%s_D%s" % (kind, e, "rise" if v else "fall")
        out[name] = x["value"]
    return out


def activity_energy(cell, corner, n_cycles=8, period=None, slew=0.05e-9, load=5e-15, workdir=None,
                    clock_rate_factor=1):
    """energy from the supply (and from the clock and data drivers) with real data activity.
    Runs three patterns of n_cycles clock periods after a settling cycle:
      idle  - clock running, D constant;     toggle - D changes before every active edge (Q toggles each
      time);  random - a fixed pseudo-random bit per active edge.
    Returns per pattern: energy per clock edge, per captured bit, split into the cell's supply (VPWR)
    and what the clock and data drivers draw from their supplies (vdd x the charge they push in).  clock_rate_factor=2 runs a
    single-edge flop with the period halved, i.e. the same data rate as a double-edge flop (energy per
    data bit at twice the clock rate)."""
    c = cell
    vdd = ngdeck.CORNERS[corner][2]
    c.corner_factor = corner_factor(corner)
    period = (period or 4 * _hp(c, slew, slew)) / clock_rate_factor
    act = c.edges if c.cls == "flipflop" else ["rise"]
    import random
    rnd = random.Random(1)
    pats = {"idle": lambda k, q: q, "toggle": lambda k, q: 1 - q,
            "random": lambda k, q: rnd.randint(0, 1)}
    decks, meta = [], []
    for name, f in pats.items():
        r = _Runner(c)
        s = r.seq
        t = 0.5e-9
        edges_t, bits, changes = [], 0, 0
        q = 0
        # settling cycle
        r.clock_edge(t + period / 2, 1, slew); r.clock_edge(t + period, 0, slew)
        t += period
        t_start = t
        for k in range(n_cycles):
            for half, lvl in ((0, 1), (1, 0)):
                te = t + period / 2 * (half + 1)
                kd = "rise" if lvl else "fall"
                if kd in act:
                    nb = f(k, q)
                    if s.lv[c.data] != nb:
                        r.data_edge(te - period / 4, nb, slew)
                    bits += 1
                    changes += nb != q
                    q = nb
                r.clock_edge(te, lvl, slew)
                edges_t.append(te)
            t += period
        t_stop = t
        d = Deck("act_%s_%s_%s_x%d" % (name, c.name, corner, clock_rate_factor), corner, c.netlists,
                 t_stop + 0.1e-9, tmax=20e-12, title="activity energy of %s" % c.name)
        nets = {p: p.lower() + "_s" for p in c.inputs + c.outputs}
        vs = c.instance(d, "s", nets, {o: load for o in c.outputs})
        for p in c.inputs:
            d.add("Vin_%s %s 0 %s" % (p.lower(), nets[p], s.waves[p].pwl()))
        d.m("ecell", "integ i(%s) from=%s to=%s" % (vs, fmt_t(t_start), fmt_t(t_stop)))
        # a driver pays vdd x the charge it pushes into the pin (its own supply); the charge that
        # comes back on the falling edge goes to its ground: integrate only the outgoing current
        for nm, p in (("eclk", c.clock), ("edat", c.data)):
            d.add("B%s q%s 0 v='max(0, -i(vin_%s))'" % (nm, nm, p.lower()))
            d.m(nm, "integ v(q%s) from=%s to=%s" % (nm, fmt_t(t_start), fmt_t(t_stop)))
        decks.append(d)
        meta.append((name, len(edges_t), bits, changes))
    res = run_decks(decks, workdir or "build/char/%s/%s" % (c.name, corner))
    out = {"period": period, "slew": slew, "load": load, "cycles": n_cycles}
    for (name, n_edges, bits, changes), (vals, info) in zip(meta, res):
        ec = -vals["ecell"] * vdd
        ek = vals["eclk"] * vdd
        ed = vals["edat"] * vdd
        out[name] = {"cell_J": ec, "clock_pin_J": ek, "data_pin_J": ed, "edges": n_edges, "bits": bits,
                     "changes": changes, "cell_per_edge_J": ec / n_edges, "cell_per_bit_J": ec / bits,
                     "total_per_bit_J": (ec + ek + ed) / bits}
    return out
