"""flow/lib_resim.py -- a cell's Liberty entries re-simulated by code of their own (check (b), flow/lib_check.py interp).

The characterizer (flow/measure.py, the decks of flow/ngdeck.py, flow/char.py, flow/liberty.py) is not imported:
what a Liberty entry means is taken from the Liberty itself (its operating conditions, model section, thresholds,
table axes, timing types, the cell's function) and the cell's spec (which pin is the clock, the data, the complement);
the stimuli, the decks, the measurement (crossings and integrals on ngspice's raw waveforms) and the pass/fail trials
are written here.  ngspice reads the kit's models with `.lib FILE SECTION`; the run folder's .spiceinit is the kit's
spinit with one thread (ngdeck.write_spiceinit, the one writer every ngspice run of the project goes through).

  simulate(cellg, lib, spec, netlist, workdir) -> {"cell", "section", "temperature", "voltage", "entries": [...]}

Each entry: {"pin", "group" (the Liberty group it sits in: timing/<related>/<timing_type>, power/<related>,
power/input, capacitance), "entry" (cell_rise, rise_constraint, rise_capacitance, ...), "kind" (delay, transition,
power, capacitance, constraint), "point" ([input slew ns, load pF], [slew ns] or [related slew ns, constrained
slew ns]), "sim" (SI units) and, for a constraint, "bracket" [last failing, first passing] (s)}.

Where each entry is taken (flow/README-char.md, check (b), says why):
  delay, transition, output power  every timing and internal_power group of every output, at the geometric middle
        of slew points 4-5 and load points 4-5 of the group's table (between grid points: the table's bilinear
        interpolation is checked with it); a pulse generator's other output at the middle (point 4) of its own axis.
  input pin power     at the same slew, every output at its smallest table load.
  capacitance         slew point 4 (0.1225 ns on the kit's axis), every output at its smallest table load.
  constraint          the first point of the table (both slews 0.01 ns on the kit's axis), by pass/fail trials.
"""
import math, os, re, struct, subprocess
from bisect import bisect_left as bisect

import lib_check, ngdeck, pdk


class Bad(Exception):
    pass


PUSHOUT = 1.10          # a constraint trial passes while its delay is at most 110 % of the nominal one (the
                        # Liberty's definition: flow/README-char.md, setup, hold, minimum pulse width)
SLOT = 5e-9             # every event gets this long after its ramp (then the cell must be at rest: checked)
INIT_SLEW = 0.05e-9     # the ramps that only put the cell in a state
MAX_STEP = "200p"       # ngspice's largest time step (the error control sets the steps of every edge)
SETTLE = 3e-9           # a constraint trial's writing edges lie this far apart (a cell's inside settles)
AFTER = 3e-9             # a trial's output is sampled this long after its last edge
NOMINAL = 1.5e-9        # the nominal trial lies this far beyond the band's upper end


# ---- what the Liberty states ----------------------------------------------------------------------------------------
def conditions(lib_text, lib):
    """(model section, temperature C, supply V, thresholds {input, lower, upper} as fractions) the Liberty states"""
    m = re.search(r"section (\w+), (-?[0-9.]+) C, ([0-9.]+) V", lib_text[:2000])
    if not m:
        raise Bad("the Liberty's header names no model section ('section X, T C, V V')")
    a = lib.attrs
    try:
        temp, vdd = float(a["nom_temperature"]), float(a["nom_voltage"])
        th = {"input": float(a["input_threshold_pct_rise"]) / 100, "output": float(a["output_threshold_pct_rise"]) / 100,
              "lower": float(a["slew_lower_threshold_pct_rise"]) / 100,
              "upper": float(a["slew_upper_threshold_pct_rise"]) / 100, "derate": float(a["slew_derate_from_library"])}
    except (KeyError, ValueError) as e:
        raise Bad("the Liberty lacks or garbles %s" % e)
    for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if a.get(k + "_fall") != a.get(k + "_rise"):
            raise Bad("the Liberty's %s_rise and _fall differ (read here as one)" % k)
    if th["derate"] != 1.0:
        raise Bad("slew_derate_from_library is %g: only 1.0 (the table holds the measured 20-80 %% time) is read here"
                  % th["derate"])
    if (float(m.group(2)), float(m.group(3))) != (temp, vdd):
        raise Bad("the Liberty's header says %s C, %s V; nom_temperature, nom_voltage say %g C, %g V"
                  % (m.group(2), m.group(3), temp, vdd))
    return m.group(1), temp, vdd, th


def read_spec(path):
    """the spec's `key = value` lines (comments after #)"""
    sp = {}
    for n, raw in enumerate(open(path), 1):
        line = raw.split("#", 1)[0].strip()
        if line:
            if "=" not in line:
                raise Bad("%s:%d: not a `key = value` line" % (path, n))
            k, v = line.split("=", 1)
            sp[k.strip()] = v.strip()
    return sp


def subckt_ports(netlist, cell):
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(r"^\s*\.subckt\s+%s\s+([^\n]*)$" % re.escape(cell), text, re.M | re.I)
    if not m:
        raise Bad("%s has no .subckt %s" % (netlist, cell))
    return [w for w in m.group(1).split() if "=" not in w]


class Roles:
    """the pins' roles from the spec: class, clock (and its complement), data, stored output, pulse outputs"""

    def __init__(self, sp, cellg):
        self.cls = sp.get("lib_class")
        self.inputs, self.outputs = sp.get("inputs", "").split(), sp.get("outputs", "").split()
        self.clock, self.clock_c, self.data = sp.get("lib_clock"), sp.get("lib_clock_complement"), sp.get("lib_data")
        self.q, self.pulse, self.pulse_c = sp.get("lib_q"), sp.get("lib_pulse"), sp.get("lib_pulse_complement")
        self.on = 0 if sp.get("lib_clock_active", "high") == "low" else 1
        e = sp.get("lib_clock_edges", "rise")
        self.edges = ["rise", "fall"] if e == "both" else [e]
        self.func = {}
        if self.cls == "combinational":
            for p in cellg.find("pin"):
                if p.args[0] in self.outputs:
                    if "function" not in p.attrs:
                        raise Bad("output %s has no function in the Liberty" % p.args[0])
                    self.func[p.args[0]] = p.attrs["function"].strip('"')
        elif self.cls not in ("latch", "flipflop", "pulsegen"):
            raise Bad("lib_class %r is none of combinational, latch, flipflop, pulsegen" % self.cls)


def logic(expr, values):
    """a Liberty function (! ' ~ & * | + ^, parentheses, juxtaposition not used) at 0/1 input values"""
    toks = re.findall(r"[A-Za-z_]\w*|[!~&*|+^()']", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        pos[0] += 1
        return toks[pos[0] - 1]

    def atom():
        t = take()
        if t in ("!", "~"):
            return 1 - atom()
        if t == "(":
            v = either()
            if take() != ")":
                raise Bad("function %r: unbalanced parentheses" % expr)
        elif t in values:
            v = values[t]
        else:
            raise Bad("function %r: %r is not an input" % (expr, t))
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def both():
        v = atom()
        while peek() in ("&", "*"):
            take()
            v &= atom()
        return v

    def xor():
        v = both()
        while peek() == "^":
            take()
            v ^= both()
        return v

    def either():
        v = xor()
        while peek() in ("|", "+"):
            take()
            v |= xor()
        return v

    v = either()
    if pos[0] != len(toks):
        raise Bad("function %r: cannot read past %r" % (expr, toks[pos[0]]))
    return v


# ---- stimuli ---------------------------------------------------------------------------------------------------------
class Stim:
    """piecewise-linear input waves of one instance and its events, with a behavioural model of the cell"""

    def __init__(self, roles, levels):
        self.r, self.lv, self.t = roles, dict(levels), 0.5e-9
        self.pts = {p: [(0.0, v)] for p, v in self.lv.items()}
        self.q, self.events = None, []

    def ramp(self, pin, level, t50, slew20_80, th):
        full = slew20_80 / (th["upper"] - th["lower"])
        t0 = t50 - th["input"] * full if level else t50 - (1 - th["input"]) * full
        self.pts[pin] += [(t0, 1 - level), (t0 + full, level)]
        self.lv[pin] = level
        return t0, t0 + full

    def outputs(self):
        r = self.r
        if r.cls == "combinational":
            return {o: logic(f, self.lv) for o, f in r.func.items()}
        if r.cls == "pulsegen":
            return {o: (1 if o == r.pulse_c else 0) for o in r.outputs}
        return {r.q: self.q}

    def edge(self, pin, level, slew, th, role=None, length=SLOT):
        """one input edge (the clock moves its complement too) in a slot of its own; role None: the event's role
        from the model: arc (an output moves), pulse (a generator's active edge), rest (nothing moves, nor did before),
        after (nothing moves, the event before moved an output); `set` for the unmeasured ones"""
        r = self.r
        before = self.outputs()
        prev_moved = bool(self.events) and self.events[-1]["role"] in ("arc", "pulse")
        t50 = self.t + slew / (th["upper"] - th["lower"]) + 0.1e-9
        a, b = self.ramp(pin, level, t50, slew, th)
        if r.cls != "combinational" and pin == r.clock and r.clock_c:
            self.ramp(r.clock_c, 1 - level, t50, slew, th)
        kind = "rise" if level else "fall"
        if r.cls == "flipflop" and pin == r.clock and kind in r.edges:
            self.q = self.lv[r.data]
        if r.cls == "latch" and self.lv[r.clock] == r.on:
            self.q = self.lv[r.data]
        after = self.outputs()
        if role is None:
            if r.cls == "pulsegen" and pin == r.clock and kind in r.edges:
                role = "pulse"
            elif after != before:
                role = "arc"
            else:
                role = "after" if prev_moved else "rest"
        ev = {"pin": pin, "dir": kind, "t50": t50, "ramp": (a, b), "start": self.t, "end": b + length,
              "before": before, "after": after, "role": role}
        self.events.append(ev)
        self.t = b + length
        return ev

    def pwl(self, pin, vdd):
        pts, out = sorted(self.pts[pin]), []
        for t, v in pts:
            if out and t <= out[-1][0]:
                t = out[-1][0] + 1e-15
            out.append((t, v))
        return "PWL(%s)" % " ".join("%.6gp %.6g" % (t * 1e12, v * vdd) for t, v in out)


def table_sequence(roles, slew, th):
    """the events of the timing, power and capacitance instances: every arc both ways, every input pin's edges that
    move nothing (at rest), and after each change an edge that moves nothing (what the Liberty's convention charges
    to the change)"""
    r = roles
    if r.cls == "combinational":
        s = Stim(r, {p: 0 for p in r.inputs})
        for i in r.inputs:
            others = [p for p in r.inputs if p != i]
            for k in range(2 ** len(others)):
                for n, p in enumerate(others):
                    if s.lv[p] != (k >> n) & 1:
                        s.edge(p, (k >> n) & 1, INIT_SLEW, th, role="set")
                if s.lv[i]:
                    s.edge(i, 0, INIT_SLEW, th, role="set")
                s.edge(i, 1, slew, th)
                s.edge(i, 0, slew, th)
        return s
    idle = 1 - r.on if r.cls == "latch" else 0
    lv = {p: 0 for p in r.inputs}
    lv[r.clock] = idle
    if r.clock_c:
        lv[r.clock_c] = 1 - idle
    s = Stim(r, lv)
    if r.cls == "pulsegen":
        for _ in range(2):
            for level in (1, 0):
                s.edge(r.clock, level, slew, th)
        return s
    s.q = 0
    for level in (1 - idle, idle):          # a known state: 0 written by both clock levels
        s.edge(r.clock, level, INIT_SLEW, th, role="set")
    d, c = r.data, r.clock
    if r.cls == "latch":
        # closed: D up; open (Q up); close; D down; open (Q down); D up, D down while open (D->Q); close; open and
        # close without a change
        for pin, level in ((d, 1), (c, r.on), (c, 1 - r.on), (d, 0), (c, r.on), (d, 1), (d, 0), (c, 1 - r.on),
                           (c, r.on), (c, 1 - r.on)):
            s.edge(pin, level, slew, th)
        return s
    for e in r.edges:                       # flip-flop: every active edge captures a 1 and a 0
        for v in (1, 0):
            pre = 0 if e == "rise" else 1
            if s.lv[c] != pre:
                if s.lv[d] != s.q:
                    s.edge(d, s.q, slew, th)
                s.edge(c, pre, slew, th)
            if s.lv[d] != v:
                s.edge(d, v, slew, th)
            s.edge(c, 1 - pre, slew, th)
            s.edge(d, 1 - v, slew, th)
    return s


# ---- decks, raw files -----------------------------------------------------------------------------------------------
class Deck:
    def __init__(self, title, section, temp, vdd, netlist, cell, ports):
        self.cell, self.ports, self.vdd = cell, ports, vdd
        self.lines = ["* %s" % title, ".lib %s %s" % (pdk.root() + "/sky130A/libs.tech/combined/sky130.lib.spice",
                                                       section),
                      ".temp %g" % temp, ".include %s" % os.path.abspath(netlist)]
        self.saves, self.tstop = [], 0.0

    def instance(self, tag, stim, loads):
        """one instance with its own supply (vp_TAG) and input sources (vi_TAG_PIN); loads: output -> F"""
        conn = []
        for p in self.ports:
            if p in ("VPWR", "VPB"):
                conn.append("pwr_%s" % tag)
            elif p in ("VGND", "VNB"):
                conn.append("0")
            else:
                conn.append("%s_%s" % (p.lower(), tag))
        self.lines.append("vp_%s pwr_%s 0 %.6g" % (tag, tag, self.vdd))
        self.lines.append("x_%s %s %s" % (tag, " ".join(conn), self.cell))
        for o, c in sorted(loads.items()):
            self.lines.append("cl_%s_%s %s_%s 0 %.6gf" % (tag, o.lower(), o.lower(), tag, c * 1e15))
            self.saves.append("v(%s_%s)" % (o.lower(), tag))
        for p in sorted(stim.pts):
            self.lines.append("vi_%s_%s %s_%s 0 %s" % (tag, p.lower(), p.lower(), tag, stim.pwl(p, self.vdd)))
            self.saves += ["v(%s_%s)" % (p.lower(), tag), "i(vi_%s_%s)" % (tag, p.lower())]
        self.saves.append("i(vp_%s)" % tag)
        self.tstop = max(self.tstop, stim.t)

    def run(self, workdir, name):
        os.makedirs(workdir, exist_ok=True)
        ngdeck.write_spiceinit(workdir)
        text = "\n".join(self.lines + [".save %s" % " ".join(self.saves), ".options method=gear reltol=1e-4 trtol=1",
                                       ".tran 1p %.6gp 0 %s" % (self.tstop * 1e12, MAX_STEP), ".end"]) + "\n"
        sp, raw, log = (os.path.join(workdir, name + x) for x in (".sp", ".raw", ".log"))
        open(sp, "w").write(text)
        if os.path.exists(raw):
            os.remove(raw)
        with open(log, "w") as f:
            p = subprocess.run(["ngspice", "-b", "-r", name + ".raw", name + ".sp"], cwd=workdir, stdout=f,
                               stderr=subprocess.STDOUT)
        errs = [l.strip() for l in open(log, errors="replace") if re.search(r"\berror\b|singular|aborted", l, re.I)]
        if p.returncode != 0 or errs or not os.path.exists(raw):
            raise Bad("ngspice on %s: exit %d%s (%s)" % (sp, p.returncode, ": " + errs[0][:120] if errs else "", log))
        return read_raw(raw)


def read_raw(path):
    """an ngspice binary raw file -> {vector name (lower case): [values]}, with 'time'"""
    data = open(path, "rb").read()
    head_end = data.find(b"Binary:\n")
    if head_end < 0:
        raise Bad("%s: not a binary raw file" % path)
    head = data[:head_end].decode(errors="replace").splitlines()
    nv = np = None
    names = []
    for i, l in enumerate(head):
        if l.startswith("No. Variables:"):
            nv = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            np = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            names = [head[i + 1 + k].split()[1].lower() for k in range(nv)]
    if not nv or not np or len(names) != nv:
        raise Bad("%s: cannot read its header" % path)
    body = data[head_end + 8:]
    if len(body) < 8 * nv * np:
        raise Bad("%s: %d points announced, fewer written" % (path, np))
    vals = struct.unpack("<%dd" % (nv * np), body[:8 * nv * np])
    return {n: vals[k::nv] for k, n in enumerate(names)}


class Wave:
    def __init__(self, t, v):
        self.t, self.v = t, v

    def at(self, x):
        t, v = self.t, self.v
        k = bisect(t, x)
        if k <= 0:
            return v[0]
        if k >= len(t):
            return v[-1]
        return v[k - 1] + (v[k] - v[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])

    def crossings(self, level, rising, t0, t1):
        t, v, out = self.t, self.v, []
        for k in range(max(1, bisect(t, t0)), min(len(t), bisect(t, t1) + 1)):
            a, b = v[k - 1] - level, v[k] - level
            if (a < 0 <= b) if rising else (a > 0 >= b):
                x = t[k - 1] + (t[k] - t[k - 1]) * (a / (a - b))
                if t0 <= x <= t1:
                    out.append(x)
        return out

    def integral(self, t0, t1):
        t, v = self.t, self.v
        k0, k1 = bisect(t, t0), bisect(t, t1)
        xs = [t0] + list(t[k0:k1]) + [t1]
        ys = [self.at(t0)] + list(v[k0:k1]) + [self.at(t1)]
        return sum((xs[i + 1] - xs[i]) * (ys[i + 1] + ys[i]) / 2 for i in range(len(xs) - 1))


# ---- the cell's groups in the Liberty --------------------------------------------------------------------------------
def pin_groups(cellg):
    return {p.args[0]: p for p in cellg.find("pin")}


def axes(tab):
    i1, i2, _ = lib_check.table(tab)
    return i1, i2


def off_grid(ax):
    return math.sqrt(ax[3] * ax[4])


# ---- delays, transitions, power, capacitance -------------------------------------------------------------------------
def plan_tables(cellg, roles, th, deck):
    """the instances of the delay, transition, power and capacitance entries, each on table_sequence's events:
    t_<out> per output (its timing and power groups), e (input pin energies), c (capacitances); returns
    {tag: (slew, loads, checked output or None, stim)}"""
    pins = pin_groups(cellg)
    load_ax, slew_ax = {}, None
    for o in roles.outputs:
        tabs = [t for g in pins[o].find("timing") for t in g.find("cell_rise")]
        if not tabs:
            raise Bad("output %s has no cell_rise table" % o)
        slew_ax, load_ax[o] = axes(tabs[0])
    s_mid = off_grid(slew_ax) * 1e-9
    small = {o: load_ax[o][0] * 1e-12 for o in roles.outputs}
    if roles.cls == "pulsegen":         # the generator's other output at the middle of its axis (README-char)
        small = {o: (load_ax[o][0] if o == roles.outputs[0] else load_ax[o][3]) * 1e-12 for o in roles.outputs}
    inst = {}
    for o in roles.outputs:
        inst["t_" + o.lower()] = (s_mid, {x: (off_grid(load_ax[x]) if x == o else load_ax[x][3]) * 1e-12
                                          for x in roles.outputs}, o)
    inst["e"] = (s_mid, small, None)
    inst["c"] = (slew_ax[3] * 1e-9, small, None)
    out = {}
    for tag, (slew, loads, o) in inst.items():
        stim = table_sequence(roles, slew, th)
        deck.instance(tag, stim, loads)
        out[tag] = (slew, loads, o, stim)
    return out


def table_entries(tables, raw, cellg, roles, th, vdd):
    pins = pin_groups(cellg)
    t = raw["time"]
    wave = lambda name: Wave(t, raw[name])
    entries = []
    for tag, (slew, loads, o_checked, s) in tables.items():
        ev_e = event_energies(s, wave, tag, loads, vdd, roles)
        check_rest(s, wave, tag, vdd)
        if tag == "c":
            entries += capacitances(s, wave, tag, roles, vdd, slew, loads)
        elif tag == "e":
            entries += pin_energies(s, ev_e, roles, pins, slew, loads)
        else:
            entries += arc_entries(s, wave, tag, o_checked, roles, pins, th, vdd, slew, loads, ev_e)
    return entries


def event_energies(s, wave, tag, loads, vdd, roles):
    """per event: supply energy of its slot minus 1/2 C vdd^2 per output transition on the load (the kit's convention)"""
    sup = wave("i(vp_%s)" % tag)
    out = []
    for ev in s.events:
        e = -vdd * sup.integral(ev["start"], ev["end"])
        for o in roles.outputs:
            n = 2 if ev["role"] == "pulse" else int(ev["after"][o] != ev["before"][o])
            e -= n * 0.5 * loads[o] * vdd * vdd
        out.append(e)
    return out


def check_rest(s, wave, tag, vdd):
    """every slot ends at rest: outputs within 5 % of the rail the model says, the supply's last fifth of the slot
    below 1 % of the slot's energy (+0.1 fJ)"""
    sup = wave("i(vp_%s)" % tag)
    for ev in s.events:
        for o, v in ev["after"].items():
            x = wave("v(%s_%s)" % (o.lower(), tag)).at(ev["end"] - 1e-12)
            if abs(x - v * vdd) > 0.05 * vdd:
                raise Bad("instance %s: %s at %.3f V at the end of the slot after %s %s (%.3f ns), expected %d"
                          % (tag, o, x, ev["pin"], ev["dir"], ev["end"] * 1e9, v))
        tail = -vdd * sup.integral(ev["end"] - 0.2 * (ev["end"] - ev["ramp"][1]), ev["end"])
        if abs(tail) > 0.01 * abs(-vdd * sup.integral(ev["start"], ev["end"])) + 0.1e-15:
            raise Bad("instance %s: the supply still delivers %.3g fJ at the end of the slot after %s %s"
                      % (tag, tail * 1e15, ev["pin"], ev["dir"]))


def own_energy(s, energies, pin, kind):
    """an input pin's own energy for an edge: the mean over its edges at rest, None if it has none"""
    xs = [e for ev, e in zip(s.events, energies) if ev["pin"] == pin and ev["dir"] == kind and ev["role"] == "rest"]
    return sum(xs) / len(xs) if xs else None


def pin_energies(s, energies, roles, pins, slew, loads):
    out = []
    for p in roles.inputs:
        if not pins[p].find("internal_power"):
            continue
        for kind in ("rise", "fall"):
            e = own_energy(s, energies, p, kind)
            if e is None:
                raise Bad("the Liberty gives input %s an energy of its own, and no %s edge of it moves nothing" % (p, kind))
            out.append({"pin": p, "group": "power/input", "entry": kind + "_power", "kind": "power",
                        "point": [slew * 1e9], "sim": e})
    return out


def capacitances(s, wave, tag, roles, vdd, slew, loads):
    out = []
    for p in roles.inputs:
        q = wave("i(vi_%s_%s)" % (tag, p.lower()))
        for kind in ("rise", "fall"):
            evs = [ev for ev in s.events if ev["role"] != "set" and moved(ev, p, roles) == kind]
            rest = [ev for ev in evs if ev["role"] in ("rest", "after")]
            evs = rest or evs
            if not evs:
                raise Bad("no %s edge of input %s to take its capacitance from" % (kind, p))
            c = sum(abs(q.integral(ev["start"], ev["end"])) for ev in evs) / len(evs) / vdd
            out.append({"pin": p, "group": "capacitance", "entry": kind + "_capacitance", "kind": "capacitance",
                        "point": [slew * 1e9], "sim": c})
    return out


def moved(ev, p, roles):
    """the direction in which input p moves in event ev (a complement moves with its clock), else None"""
    if ev["pin"] == p:
        return ev["dir"]
    if roles.cls != "combinational" and p == roles.clock_c and ev["pin"] == roles.clock:
        return "fall" if ev["dir"] == "rise" else "rise"
    return None


def arc_entries(s, wave, tag, o, roles, pins, th, vdd, slew, loads, energies):
    """delays and transitions of every timing group of output o, and its internal power per related pin"""
    out = []
    w = wave("v(%s_%s)" % (o.lower(), tag))
    # the energy of each change: its event beyond the related pin's own energy, plus its share of what the next
    # edge that moves nothing costs beyond that pin's own energy (the Liberty's convention, flow/README-char.md)
    arc_e, pending = {}, []
    for k, ev in enumerate(s.events):
        if ev["role"] in ("arc", "pulse"):
            own = own_energy(s, energies, ev["pin"], ev["dir"]) or 0.0
            arc_e[k] = energies[k] - own
            pending.append(k)
        elif ev["role"] == "after" and pending:
            extra = energies[k] - (own_energy(s, energies, ev["pin"], ev["dir"]) or 0.0)
            for j in pending:
                arc_e[j] += extra / len(pending)
            pending = []
        else:
            pending = []
    for g in pins[o].find("timing"):
        rel, ttype = lib_check.related(g), g.attrs.get("timing_type", "combinational")
        edge = {"rising_edge": "rise", "falling_edge": "fall"}.get(ttype)
        evs = [(k, ev) for k, ev in enumerate(s.events) if ev["pin"] == rel and ev["role"] in ("arc", "pulse")
               and edge in (None, ev["dir"])]
        vals = {}
        for k, ev in evs:
            for direction, (t_mid, t_tr) in edge_times(ev, w, o, roles, th, vdd).items():
                vals.setdefault("cell_" + direction, []).append(t_mid - ev["t50"])
                vals.setdefault(direction + "_transition", []).append(t_tr)
        if not evs:
            raise Bad("no event of %s moves %s as the %s group %s->%s says" % (rel, o, ttype, rel, o))
        for entry, xs in sorted(vals.items()):
            if g.find(entry):
                out.append({"pin": o, "group": "timing/%s/%s" % (rel, ttype), "entry": entry,
                            "kind": "delay" if entry.startswith("cell_") else "transition",
                            "point": [slew * 1e9, loads[o] * 1e12], "sim": max(xs)})
    for g in pins[o].find("internal_power"):
        rel = lib_check.related(g)
        for direction in ("rise", "fall"):
            if roles.cls == "pulsegen" and not (o == roles.pulse and direction == "rise"):
                continue              # zero by the convention: the clock event's energy sits on the pulse's rise
            xs = [arc_e[k] for k, ev in enumerate(s.events) if k in arc_e and ev["pin"] == rel and
                  (ev["role"] == "pulse" or ev["after"][o] != ev["before"][o]) and
                  (ev["role"] == "pulse" or (ev["after"][o] == 1) == (direction == "rise"))]
            if not xs:
                raise Bad("no change of %s %s by %s for its internal power" % (o, direction, rel))
            if g.find(direction + "_power"):
                out.append({"pin": o, "group": "power/%s" % rel, "entry": direction + "_power", "kind": "power",
                            "point": [slew * 1e9, loads[o] * 1e12], "sim": sum(xs) / len(xs)})
    return out


def edge_times(ev, w, o, roles, th, vdd):
    """{output direction: (its 50 % time, its 20-80 % transition)} of output o in event ev; a pulse: both edges"""
    t0, t1 = ev["ramp"][0] - 0.05e-9, ev["end"]
    if ev["role"] == "pulse":
        first = 1 if o == roles.pulse else 0          # the pulse rises first, its complement falls first
        dirs = [first, 1 - first]
    else:
        if ev["after"][o] == ev["before"][o]:
            return {}
        dirs = [ev["after"][o]]
    out, start = {}, t0
    for rising in dirs:
        mid = w.crossings(th["output"] * vdd, rising, start, t1)
        lo = w.crossings(th["lower"] * vdd, rising, start, t1)
        hi = w.crossings(th["upper"] * vdd, rising, start, t1)
        if not (mid and lo and hi):
            raise Bad("%s does not %s after %s %s at %.3f ns" % (o, "rise" if rising else "fall", ev["pin"], ev["dir"],
                                                                 ev["t50"] * 1e9))
        tr = (hi[0] - lo[0]) if rising else (lo[0] - hi[0])
        out["rise" if rising else "fall"] = (mid[0], tr)
        start = mid[0]
    return out


# ---- setup, hold, minimum pulse width: pass/fail trials --------------------------------------------------------------
CONSTRAINT_TYPES = {"setup_rising": ("setup", "rise"), "setup_falling": ("setup", "fall"),
                    "hold_rising": ("hold", "rise"), "hold_falling": ("hold", "fall"), "min_pulse_width": ("mpw", None)}


def constraint_items(cellg, roles):
    """[(pin, group, entry, kind, edge, level, related slew ns, constrained slew ns, Liberty value ns)]: the first
    point of every setup, hold and min_pulse_width table; level: the entry's direction (1: rise_constraint), which
    is the data edge's (setup, hold) or the pulse's level (min_pulse_width: rise_constraint a high pulse)"""
    out = []
    for p in cellg.find("pin"):
        for g in p.find("timing"):
            ttype = g.attrs.get("timing_type", "combinational")
            if ttype not in CONSTRAINT_TYPES:
                continue
            kind, edge = CONSTRAINT_TYPES[ttype]
            rel = lib_check.related(g)
            if rel != roles.clock or (kind != "mpw" and p.args[0] != roles.data):
                raise Bad("%s on %s related to %s: the spec's clock is %s, its data %s" % (
                    ttype, p.args[0], rel, roles.clock, roles.data))
            if roles.cls == "latch" and kind != "mpw" and edge != ("fall" if roles.on else "rise"):
                raise Bad("%s on a latch that closes on a %s edge of %s" % (ttype, "fall" if roles.on else "rise", rel))
            for entry in ("rise_constraint", "fall_constraint"):
                for tab in g.find(entry):
                    i1, i2, rows = lib_check.table(tab)
                    level = 1 if entry == "rise_constraint" else 0
                    out.append((p.args[0], "timing/%s/%s" % (rel, ttype), entry, kind, edge, level, i1[0],
                                i2[0] if i2 else i1[0], rows[0][0]))
    return out


def band(lib_v):
    """the offsets or widths (s) at which the circuit's value is just inside the tolerance of the Liberty's lib_v:
    the x whose distance from lib_v is the larger of REL |x| and FLOOR (lib_check.outside), 0.01 ps inward"""
    rel, floor = lib_check.TOLERANCE["constraint"]
    xs = [lib_v / (1 + rel), lib_v / (1 - rel), lib_v - floor, lib_v + floor]
    lo, hi = min(xs) + 1e-14, max(xs) - 1e-14
    if hi - lo < 0.1e-12:             # a value within a few tenths of a ps of 0 leaves no band a trial can resolve
        raise Bad("the tolerance band of a constraint of %.3f ps is %.3f ps wide: too narrow to try"
                  % (lib_v * 1e12, (hi - lo) * 1e12))
    return lo, hi


class Runner:
    """one instance that runs the constraint trials back to back, each from whatever state the last one left: the
    trial first writes the value it does not test for (every clock level, SETTLE apart), then tests"""

    def __init__(self, roles, th):
        r = roles
        lv = {p: 0 for p in r.inputs}
        if r.cls == "latch":
            lv[r.clock] = 1 - r.on
        if r.clock_c:
            lv[r.clock_c] = 1 - lv[r.clock]
        self.r, self.th, self.s = roles, th, Stim(roles, lv)
        self.s.t = 1e-9

    def at(self, pin, level, slew, t50):
        """an edge whose 50 % point is at t50 (the clock's complement with it)"""
        r, th, s = self.r, self.th, self.s
        if s.lv[pin] == level:
            return
        s.ramp(pin, level, t50, slew, th)
        if r.cls != "combinational" and pin == r.clock and r.clock_c:
            s.ramp(r.clock_c, 1 - level, t50, slew, th)
        s.t = max(s.t, t50 + slew / (th["upper"] - th["lower"]))

    def settle_to(self, pin, level):
        """pin to level now (INIT_SLEW), then SETTLE of quiet"""
        if self.s.lv[pin] != level:
            self.at(pin, level, INIT_SLEW, self.s.t + 0.1e-9)
            self.s.t += SETTLE

    def write(self, value, end_level):
        """the stored value `value` written through every clock level (both edge kinds), the clock left at end_level"""
        r = self.r
        self.settle_to(r.data, value)
        seen = set()
        while len(seen) < 2 or self.s.lv[r.clock] != end_level:
            level = 1 - self.s.lv[r.clock]
            seen.add(level)
            self.settle_to(r.clock, level)

    def trial(self, kind, edge, level, v, x, cs, ds):
        """one trial; returns (t_ref, output, value it must end at, which rising crossing counts (None: the last
        crossing to the value), window start, window end)"""
        r, s = self.r, self.s
        c, d, nv = r.clock, r.data, 1 - v
        if r.cls == "pulsegen":
            first = level
            self.settle_to(c, 1 - first)
            t1 = s.t + 0.2e-9
            self.at(c, first, cs, t1)
            self.at(c, 1 - first, cs, t1 + x)
            s.t += AFTER
            if ("fall" if first else "rise") not in r.edges:
                raise Bad("a minimum pulse width of a generator whose pulse's second edge makes no pulse is not tried")
            return t1 + x, r.pulse, 0, 1 + (("rise" if first else "fall") in r.edges), t1 - 0.05e-9, s.t
        if r.cls == "latch":
            on = r.on
            self.settle_to(d, nv)
            self.settle_to(c, on)                       # open: Q takes !v; closed, it holds !v
            self.settle_to(c, 1 - on)
            if kind == "mpw":
                self.settle_to(d, v)
                t_o = s.t + 0.2e-9
                self.at(c, on, cs, t_o)
                self.at(c, 1 - on, cs, t_o + x)
                s.t += AFTER
                return t_o, r.q, v, None, t_o - 0.05e-9, s.t
            self.settle_to(c, on)                       # opens again on the value it holds
            t0 = s.t
            if kind == "setup":
                t_c = t0 + 0.5e-9 + max(x, 0.0)
                t_ref = t_c - x
                self.at(d, v, ds, t_ref)
                self.at(c, 1 - on, cs, t_c)
            else:
                t_ref = t0 + 0.3e-9
                t_c = t_ref + 1e-9 + max(-x, 0.0)
                self.at(d, v, ds, t_ref)
                self.at(c, 1 - on, cs, t_c)
                self.at(d, nv, ds, t_c + x)
            s.t += AFTER
            return t_ref, r.q, v, None, t0, s.t
        if kind == "mpw":
            first = level
            self.write(nv, 1 - first)
            self.settle_to(d, v)
            t1 = s.t + 0.2e-9
            self.at(c, first, cs, t1)
            self.at(c, 1 - first, cs, t1 + x)
            s.t += AFTER
            t_ref = t1 if ("rise" if first else "fall") in r.edges else t1 + x
            return t_ref, r.q, v, None, t_ref - 0.05e-9, s.t
        pre = 0 if edge == "rise" else 1
        self.write(nv, pre)
        t0 = s.t
        if kind == "setup":
            t_e = t0 + 0.5e-9 + max(x, 0.0)
            self.at(d, v, ds, t_e - x)
            self.at(c, 1 - pre, cs, t_e)
        else:
            self.at(d, v, ds, t0 + 0.3e-9)
            t_e = t0 + 1.3e-9 + max(-x, 0.0)
            self.at(c, 1 - pre, cs, t_e)
            self.at(d, nv, ds, t_e + x)
        s.t += AFTER
        return t_e, r.q, v, None, t_e - 0.05e-9, s.t


def trial_delay(w, v, count, t_from, t_ref, t_end, vdd, th):
    """the delay a trial shows on its output's wave w (None: the output does not end at v, or never crosses to it)"""
    if abs(w.at(t_end - 0.05e-9) - v * vdd) > 0.1 * vdd:
        return None
    xs = w.crossings(th["output"] * vdd, v == 1 if count is None else True, t_from, t_end)
    if count is None:
        return xs[-1] - t_ref if xs else None
    return xs[count - 1] - t_ref if len(xs) >= count else None


def plan_constraints(cellg, roles, th, deck):
    """the runner instance with every constraint entry's trials: per entry (and, for a latch's or flip-flop's pulse
    width, per captured value) a nominal trial far from the limit, and one at each end of the Liberty value's
    tolerance band (band): the circuit's value is inside the band if the lower end fails and the upper end passes"""
    items = constraint_items(cellg, roles)
    if not items:
        return None
    run = Runner(roles, th)
    plan = []
    for it in items:
        pin, group, entry, kind, edge, level, cs, ds, lib_v = it
        lo, hi = band(lib_v * 1e-9)
        # the value a trial captures: setup, the data edge's direction; hold, the other one (a hold entry's
        # direction is the edge that leaves the captured value, the next data a path launches); a pulse width of a
        # latch or flip-flop, both
        for v in ((1, 0) if kind == "mpw" and roles.cls != "pulsegen" else (level if kind == "setup" else 1 - level,)):
            for role, x in (("nominal", max(hi, 0.0) + NOMINAL), ("lower", lo), ("upper", hi)):
                plan.append((it, v, role, x) + run.trial(kind, edge, level, v, x, cs * 1e-9, ds * 1e-9))
    deck.instance("k", run.s, {o: max_cap(cellg, o) / 32 for o in roles.outputs})
    return plan


def constraint_entries(plan, raw, vdd, th):
    """per entry: the bracket [last failing, first passing] its two band trials show (None where the trial at that
    end went the other way: the circuit's value lies beyond it); a pulse width of a latch or flip-flop: the larger of
    capturing 1 and 0"""
    t = raw["time"]
    delays, nominal = {}, {}
    for it, v, role, x, t_ref, out, val, count, t_from, t_end in plan:
        dl = trial_delay(Wave(t, raw["v(%s_k)" % out.lower()]), val, count, t_from, t_ref, t_end, vdd, th)
        if role == "nominal":
            if dl is None:
                raise Bad("%s %s %s: the trial %.1f ps from the limit (the nominal one) does not capture"
                          % (it[0], it[1], it[2], (x - band(it[8] * 1e-9)[1]) * 1e12))
            nominal[(it, v)] = dl
        else:
            delays.setdefault((it, v), {})[role] = (x, dl)
    out = {}
    for (it, v), trials in delays.items():
        lim = PUSHOUT * nominal[(it, v)]
        passed = {role: dl is not None and dl <= lim for role, (x, dl) in trials.items()}
        lo, hi = trials["lower"][0], trials["upper"][0]
        if not passed["upper"]:                      # the value lies above the band
            a, b = hi, None
        elif passed["lower"]:                        # at or below the band's lower end
            a, b = None, lo
        else:
            a, b = lo, hi
        key = it[:3]
        if key in out:                               # T = max(T1, T0): (max of lower ends, max of upper ends]
            a0, b0 = out[key]["bracket"]
            a = a0 if a is None else a if a0 is None else max(a, a0)
            b = None if b is None or b0 is None else max(b, b0)
        out[key] = {"pin": it[0], "group": it[1], "entry": it[2], "kind": "constraint", "point": [it[6], it[7]],
                    "bracket": [a, b], "trials": sorted(out.get(key, {}).get("trials", []) + [
                        [v, role, x, trials[role][1], passed[role]] for role in ("lower", "upper")])}
    return list(out.values())


def max_cap(cellg, o):
    """an output's max_capacitance (F): a trial's load is 1/32 of it (5 fF on a 160 fF output)"""
    try:
        return float(pin_groups(cellg)[o].attrs["max_capacitance"]) * 1e-12
    except (KeyError, ValueError):
        raise Bad("output %s has no max_capacitance" % o)


# ---- the whole cell ------------------------------------------------------------------------------------------------
def simulate(cellg, lib_path, spec, netlist, workdir):
    """two decks: the instances of the table entries (plan_tables) and the runner of the constraint trials (one
    instance; apart, because every instance of a deck is solved at every time step of any)"""
    text = open(lib_path).read()
    section, temp, vdd, th = conditions(text, lib_check.parse(text))
    roles = Roles(read_spec(spec), cellg)
    ports = subckt_ports(netlist, cellg.args[0])
    for p in roles.inputs + roles.outputs:
        if p not in ports:
            raise Bad("pin %s of %s is not a port of .subckt %s in %s" % (p, spec, cellg.args[0], netlist))
    deck = lambda what: Deck("%s of %s re-simulated (flow/lib_resim.py)" % (what, cellg.args[0]), section, temp, vdd,
                             netlist, cellg.args[0], ports)
    d = deck("table entries")
    tables = plan_tables(cellg, roles, th, d)
    entries = table_entries(tables, d.run(workdir, "tables"), cellg, roles, th, vdd)
    d = deck("constraint trials")
    plan = plan_constraints(cellg, roles, th, d)
    if plan:
        entries += constraint_entries(plan, d.run(workdir, "constraints"), vdd, th)
    return {"cell": cellg.args[0], "section": section, "temperature": temp, "voltage": vdd, "entries": entries}
