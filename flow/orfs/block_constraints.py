#!/usr/bin/env python3
"""flow/orfs/block_constraints.py SPEC RESULTS LOGS NETLIST DESIGN_SDC [--root DIR] -- did the block run with the
constraints its spec states?

SPEC is the block's spec (block/rebank_regfile.spec: the clock, input and output delays, pulse clocks, propagation,
derate, design-rule limits, Liberties, RC and extraction rules).  RESULTS and LOGS are an OpenROAD-flow-scripts run's
results and logs folders (results/sky130hd/<design>/base, logs/...), NETLIST its final netlist (6_final.v: the ports
and the generator instances), DESIGN_SDC the design's own SDC (block/constraint.sdc).  --root is the Rebank checkout
that relative paths of SPEC are in (default: the current folder); $(FLOW_HOME) in SPEC is the environment's.

What is held, and where it is read:
  - every SDC in RESULTS and every SDC a step's log names (`read_sdc`, `write_sdc`), as write_sdc wrote it: each
    statement is read (Tcl words, braces, brackets, `\\` line joins) and held to SPEC: `design`, `clock`,
    `input_delay`, `output_delay`, `pulse_clock`, `propagated` (by the step number that starts the file's name),
    `timing_derate`, `design_limits`, and `other` (any SDC command SPEC does not state).  The design's own SDC, as
    ORFS copies it to RESULTS, is Tcl (loops, expressions): it is not read; the step that reads it must write the
    constraints it made of it (write_sdc), and that file is held.  Not held: ORFS's updated_clks.sdc, which global
    routing writes when the SDC has one clock (a period suggested from the slack, read by no step).
  - every OpenROAD step log (one that reads a Liberty or an SDC): `liberty` (its read_liberty files, each once, no
    option, no other), `rc` (the one sourced file that sets layer or wire RC); every Yosys log that reads Liberties
    (`Executing Liberty frontend: F`, abc's `-liberty F`): `liberty` (the files it read, no other); over all logs
    `rcx_rules` (every file OpenRCX read its rules from; at least one).
A number is met when it equals SPEC's to write_sdc's resolution (4 decimals: |got - stated| < 0.00005 ns).
Prints `BLOCK_SDC <design> <item> PASS|FAIL <what>` per item, then `BLOCK_CONSTRAINTS <design> PASS|FAIL ...`;
exit 1 when an item failed.  A file or statement that cannot be read is no verdict: `BLOCK_CONSTRAINTS <design>
ERROR <file>:<line>: <why>` per problem, no item line, exit 2.
"""
import argparse, fnmatch, glob, os, re, sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lvs_verdict import Unjudged as Unread, read  # noqa: E402  (a file that cannot be read is no verdict)

RESOLUTION = 0.00005          # half of write_sdc's last digit (it writes times with 4 decimals)
ITEMS = ["design", "clock", "input_delay", "output_delay", "pulse_clock", "propagated", "timing_derate",
         "design_limits", "other", "liberty", "rc", "rcx_rules"]
SPEC_KEYS = ["design", "clock", "input_delay", "output_delay", "pulse_clock", "propagated_from", "timing_derate",
             "design_limits", "liberty", "rc", "rcx_rules"]
LIMITS = {"set_max_transition", "set_max_capacitance", "set_max_fanout", "set_min_capacitance", "set_max_area",
          "set_max_dynamic_power", "set_max_leakage_power", "set_min_transition", "set_min_fanout"}
# SDC commands that the spec states nothing of: present, each is a constraint the block is not stated to have
OTHER = {"set_clock_uncertainty", "set_clock_latency", "set_clock_transition", "set_clock_groups",
         "set_clock_gating_check", "set_clock_sense", "set_sense", "set_false_path", "set_multicycle_path",
         "set_max_delay", "set_min_delay", "set_max_time_borrow", "set_min_pulse_width", "set_data_check",
         "set_disable_timing", "set_case_analysis", "set_logic_zero", "set_logic_one", "set_logic_dc", "set_load",
         "set_driving_cell", "set_drive", "set_input_transition", "set_fanout_load", "set_port_fanout_number",
         "set_wire_load_model", "set_wire_load_mode", "set_wire_load_selection_group", "set_operating_conditions",
         "set_voltage", "set_resistance", "set_ideal_network", "set_ideal_latency", "set_ideal_transition",
         "group_path", "set_units", "set_hierarchy_separator", "set_level_shifter_strategy",
         "set_level_shifter_threshold"}
# SDCs that ORFS writes and no step reads: not constraints of the run
NOT_READ = {"updated_clks.sdc"}
RC_COMMAND = re.compile(r"^\s*(set_layer_rc|set_wire_rc)\b", re.M)
RCX_RULES = re.compile(r"RCX-0435\] Reading extraction model file (\S+)")
YOSYS_LIBERTY = re.compile(r"Executing Liberty frontend: (\S+)|^abc .*$", re.M)


def number(word, where):
    try:
        return float(word)
    except ValueError:
        raise Unread("%s: '%s' is not a number" % (where, word))


def same(a, b):
    return abs(a - b) < RESOLUTION


# ---- the spec -------------------------------------------------------------------------------------------------
def read_spec(path, root):
    lines = read(path).splitlines()
    raw = {}
    for n, l in enumerate(lines, 1):
        if not l.strip() or l.lstrip().startswith("#"):
            continue
        m = re.match(r"^(\w+)\s*=\s*(\S.*?)\s*$", l)
        if not m or m.group(1) not in SPEC_KEYS or m.group(1) in raw:
            raise Unread("%s:%d: not a `key = value` line of a known key, or a key given twice: %s" % (path, n, l))
        raw[m.group(1)] = (m.group(2).split(), "%s:%d" % (path, n))
    missing = [k for k in SPEC_KEYS if k not in raw]
    if missing:
        raise Unread("%s: no %s" % (path, ", ".join(missing)))

    def words(key, k):
        w, where = raw[key]
        if len(w) != k:
            raise Unread("%s: %s takes %d words, has %d" % (where, key, k, len(w)))
        return w, where

    def resolve(p, where):
        if "$(FLOW_HOME)" in p:
            if not os.environ.get("FLOW_HOME"):
                raise Unread("%s: names $(FLOW_HOME), and FLOW_HOME is not set" % where)
            p = p.replace("$(FLOW_HOME)", os.environ["FLOW_HOME"])
        return os.path.realpath(os.path.join(root, p))

    s = {"design": words("design", 1)[0][0]}
    (s["clock_name"], s["clock_port"], period), where = words("clock", 3)
    s["period"] = number(period, where)
    for key in ("input_delay", "output_delay"):
        (clock, value), where = words(key, 2)
        s[key] = (clock, number(value, where))
    (s["gen_master"], s["gen_source"], s["gen_pin"], *edges), where = words("pulse_clock", 6)
    s["gen_edges"] = " ".join(edges)
    w, where = words("propagated_from", 1)
    if not w[0].isdigit():
        raise Unread("%s: propagated_from is a step number" % where)
    s["propagated_from"] = int(w[0])
    w, where = words("timing_derate", 1)
    s["timing_derate"] = number(w[0], where)
    w, where = words("design_limits", 1)
    if w != ["none"]:
        raise Unread("%s: design_limits: only `none` is a statement this check can hold" % where)
    w, where = raw["liberty"]
    s["liberty"] = sorted(resolve(p, where) for p in w)
    s["rc"] = resolve(words("rc", 1)[0][0], raw["rc"][1])
    s["rcx_rules"] = resolve(words("rcx_rules", 1)[0][0], raw["rcx_rules"][1])
    return s


# ---- the netlist: ports and generators -------------------------------------------------------------------------
def read_netlist(path, design, master):
    text = read(path)
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
    m = re.search(r"\bmodule\s+%s\b(.*?)\bendmodule\b" % re.escape(design), text, re.S)
    if not m:
        raise Unread("%s: no module %s" % (path, design))
    body = m.group(1)
    ports = {"input": set(), "output": set(), "inout": set()}
    for d, lo, hi, names in re.findall(r"\b(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?"
                                       r"\s*([^;]+);", body):
        for name in (x.strip() for x in names.split(",")):
            if lo:
                a, b = sorted((int(lo), int(hi)))
                ports[d].update("%s[%d]" % (name, i) for i in range(a, b + 1))
            else:
                ports[d].add(name)
    gens = sorted(inst.lstrip("\\") for cell, inst in re.findall(r"^\s*(\S+)\s+(\\\S+|[\w$]+)\s*\(", body, re.M)
                  if fnmatch.fnmatchcase(cell, master))
    if not ports["input"] and not ports["output"]:
        raise Unread("%s: module %s declares no port" % (path, design))
    return ports, gens


# ---- SDC as write_sdc writes it: Tcl words --------------------------------------------------------------------
def statements(path):
    """[(line, [word, ...])]: a word is a string, or ('sub', [word, ...]) for a bracketed command"""
    out, lines = [], read(path).split("\n")
    i = 0
    while i < len(lines):
        start, l = i + 1, lines[i]
        while l.endswith("\\") and i + 1 < len(lines):
            i += 1
            l = l[:-1] + " " + lines[i]
        i += 1
        if not l.strip() or l.lstrip().startswith("#"):
            continue
        where = "%s:%d" % (path, start)
        words, pos = tcl_words(l, 0, where, None)
        out.append((start, words))
    return out


def tcl_words(s, pos, where, close):
    words = []
    while True:
        while pos < len(s) and s[pos] in " \t":
            pos += 1
        if pos >= len(s):
            if close:
                raise Unread("%s: '%s' left open" % (where, "[" if close == "]" else close))
            return words, pos
        c = s[pos]
        if c == close:
            return words, pos + 1
        if c == "{":
            depth, j = 0, pos
            while j < len(s):
                depth += {"{": 1, "}": -1}.get(s[j], 0)
                if depth == 0:
                    break
                j += 1
            if j >= len(s):
                raise Unread("%s: '{' left open" % where)
            words.append(s[pos + 1:j])
            pos = j + 1
        elif c == "[":
            sub, pos = tcl_words(s, pos + 1, where, "]")
            words.append(("sub", sub))
        else:
            m = re.match(r"[^\s\[\]{}]+", s[pos:])
            if not m or re.search(r"[\"$;\\]", m.group(0)):
                raise Unread("%s: cannot read '%s' (not as write_sdc writes)" % (where, s[pos:pos + 40]))
            words.append(m.group(0))
            pos += len(m.group(0))
        if pos < len(s) and s[pos] not in " \t" and s[pos] != close:
            raise Unread("%s: words run together at '%s'" % (where, s[pos:pos + 40]))


def objects(word, where):
    """[(kind, name)] of an object word: [get_ports {a}], [get_pins {g/P}], [get_clocks {c}], [list ...],
    [current_design], or a bare name"""
    if isinstance(word, str):
        return [("name", n) for n in word.split()]
    sub = word[1]
    if not sub:
        raise Unread("%s: an empty [ ]" % where)
    head = sub[0]
    if head == "list":
        return [o for w in sub[1:] for o in objects(w, where)]
    if head == "current_design" and len(sub) <= 2:
        return [("design", sub[1] if len(sub) == 2 else "")]
    kinds = {"get_ports": "port", "get_pins": "pin", "get_clocks": "clock", "get_cells": "cell", "get_nets": "net"}
    if head in kinds and len(sub) == 2 and isinstance(sub[1], str):
        return [(kinds[head], n) for n in sub[1].split()]
    raise Unread("%s: an object list write_sdc does not write: [%s ...]" % (where, head))


def options(words, known, where):
    """{option: value or True}, [positional words]; an option outside KNOWN ({name: takes a value}) is unread"""
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if isinstance(w, str) and re.match(r"^-[a-z_]+$", w):
            if w not in known:
                raise Unread("%s: option %s is not one this check reads" % (where, w))
            if known[w]:
                if i + 1 >= len(words):
                    raise Unread("%s: %s without its value" % (where, w))
                opts[w] = words[i + 1]
                i += 2
                continue
            opts[w] = True
        else:
            pos.append(w)
        i += 1
    return opts, pos


DELAY_OPTS = {"-clock": 1, "-clock_fall": 0, "-min": 0, "-max": 0, "-rise": 0, "-fall": 0, "-add_delay": 0,
              "-reference_pin": 1, "-source_latency_included": 0, "-network_latency_included": 0}
CLOCK_OPTS = {"-name": 1, "-period": 1, "-waveform": 1, "-add": 0, "-comment": 1}
GEN_OPTS = {"-name": 1, "-source": 1, "-master_clock": 1, "-edges": 1, "-edge_shift": 1, "-divide_by": 1,
            "-multiply_by": 1, "-duty_cycle": 1, "-invert": 0, "-combinational": 0, "-add": 0, "-comment": 1}
DERATE_OPTS = {"-early": 0, "-late": 0, "-clock": 0, "-data": 0, "-cell_delay": 0, "-net_delay": 0,
               "-cell_check": 0, "-rise": 0, "-fall": 0, "-static": 0, "-dynamic": 0, "-increment": 0}


def hold_sdc(path, spec, ports, gens, bad):
    """every statement of one write_sdc file held to SPEC; BAD[item] gets 'file:line: what' per miss"""
    step = re.match(r"^(\d+)_", os.path.basename(path))
    if not step:
        raise Unread("%s: its name does not start with the step number" % path)
    after_cts = int(step.group(1)) >= spec["propagated_from"]
    name = os.path.basename(path)
    clocks, gen_clocks, propagated, delays, designs = {}, {}, {}, {"input_delay": {}, "output_delay": {}}, []
    for line, words in statements(path):
        where, at = "%s:%d" % (path, line), "%s:%d" % (name, line)
        cmd = words[0]
        if not isinstance(cmd, str):
            raise Unread("%s: a statement that starts with [ ]" % where)
        args = words[1:]
        if cmd == "current_design":
            designs.append((at, args[0] if len(args) == 1 and isinstance(args[0], str) else None))
        elif cmd == "create_clock":
            o, pos = options(args, CLOCK_OPTS, where)
            if "-name" not in o or "-period" not in o or len(pos) > 1:
                raise Unread("%s: create_clock without -name, -period, or with more than one object list" % where)
            extra = sorted(k for k in o if k not in ("-name", "-period", "-waveform"))
            clocks.setdefault(o["-name"], []).append(
                (at, number(o["-period"], where), [number(x, where) for x in o["-waveform"].split()]
                 if "-waveform" in o else None, objects(pos[0], where) if pos else [], extra))
        elif cmd == "create_generated_clock":
            o, pos = options(args, GEN_OPTS, where)
            if "-name" not in o or "-source" not in o or len(pos) != 1:
                raise Unread("%s: create_generated_clock without -name, -source, or one object list" % where)
            gen_clocks.setdefault(o["-name"], []).append(
                (at, objects(o["-source"], where), objects(o["-master_clock"], where) if "-master_clock" in o
                 else [], o.get("-edges"), objects(pos[0], where),
                 sorted(k for k in o if k not in ("-name", "-source", "-master_clock", "-edges"))))
        elif cmd == "set_propagated_clock":
            if len(args) != 1:
                raise Unread("%s: set_propagated_clock takes one object list" % where)
            for kind, n in objects(args[0], where):
                if kind != "clock":
                    bad["propagated"].append("%s: propagated on %s %s, not on a clock" % (at, kind, n))
                propagated.setdefault(n, []).append(at)
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, pos = options(args, DELAY_OPTS, where)
            if len(pos) != 2 or "-clock" not in o:
                raise Unread("%s: %s without a value, -clock and one object list" % (where, cmd))
            value, clock = number(pos[0], where), objects(o["-clock"], where)
            minmax = [k for k in ("min", "max") if "-" + k in o] or ["min", "max"]
            rf = [k for k in ("rise", "fall") if "-" + k in o] or ["rise", "fall"]
            extra = sorted(k for k in o if k in ("-clock_fall", "-reference_pin", "-source_latency_included",
                                                 "-network_latency_included"))
            for kind, n in objects(pos[1], where):
                for mm in minmax:
                    for e in rf:
                        delays[cmd[4:]].setdefault((kind, n), {}).setdefault((mm, e), []).append(
                            (at, value, clock, extra))
        elif cmd == "set_timing_derate":
            o, pos = options(args, DERATE_OPTS, where)
            if not pos:
                raise Unread("%s: set_timing_derate without a value" % where)
            v = number(pos[0], where)
            if not same(v, spec["timing_derate"]):
                bad["timing_derate"].append("%s: %s %s, stated %s" % (at, " ".join(sorted(o)) or "every derate",
                                                                     pos[0], spec["timing_derate"]))
        elif cmd in LIMITS:
            bad["design_limits"].append("%s: %s (none stated)" % (at, cmd))
        elif cmd in OTHER:
            bad["other"].append("%s: %s (not stated)" % (at, cmd))
        else:
            raise Unread("%s: '%s' is not an SDC command this check reads" % (where, cmd))

    # design
    if len(designs) != 1 or designs[0][1] != spec["design"]:
        bad["design"].append("%s: current_design %s, stated %s" % (
            name, ", ".join("%s at %s" % (d, a) for a, d in designs) or "missing", spec["design"]))
    # the block's clock, and no other
    cn = spec["clock_name"]
    for n, defs in sorted(clocks.items()):
        if n != cn:
            bad["clock"].append("%s: a clock %s, not stated" % (defs[0][0], n))
    defs = clocks.get(cn, [])
    if len(defs) != 1:
        bad["clock"].append("%s: %d create_clock of %s (one stated)" % (name, len(defs), cn))
    else:
        at, period, wave, objs, extra = defs[0]
        if objs != [("port", spec["clock_port"])]:
            bad["clock"].append("%s: %s on %s, stated on port %s" % (at, cn, objs, spec["clock_port"]))
        if not same(period, spec["period"]):
            bad["clock"].append("%s: %s period %.4f, stated %s" % (at, cn, period, spec["period"]))
        if wave is not None and (len(wave) != 2 or not same(wave[0], 0) or not same(wave[1], spec["period"] / 2)):
            bad["clock"].append("%s: %s waveform %s, stated the default (0 %g)" % (at, cn, wave, spec["period"] / 2))
        if extra:
            bad["clock"].append("%s: %s with %s, not stated" % (at, cn, " ".join(extra)))
    # input and output delays: every port but the clock's, min and max, rise and fall, once each
    for key, want in (("input_delay", ports["input"] - {spec["clock_port"]}), ("output_delay", ports["output"])):
        clock, value = spec[key]
        got = delays[key]
        for kind, n in sorted(set(got) - {("port", p) for p in want}):
            first = next(iter(got[(kind, n)].values()))[0]
            bad[key].append("%s: %s on %s %s, not stated" % (first[0], key, kind, n))
        for p in sorted(want):
            per = got.get(("port", p), {})
            if not per:
                bad[key].append("%s: no %s of port %s" % (name, key, p))
                continue
            for mm in ("min", "max"):
                for e in ("rise", "fall"):
                    ds = per.get((mm, e), [])
                    if len(ds) != 1:
                        bad[key].append("%s: %d %s of port %s (%s %s; one stated)" % (name, len(ds), key, p, mm, e))
                        continue
                    at, v, clk, extra = ds[0]
                    if clk != [("clock", clock)] or extra:
                        bad[key].append("%s: %s of %s on %s %s, stated clock %s, its rising edge"
                                        % (at, key, p, clk, " ".join(extra), clock))
                    if not same(v, value):
                        bad[key].append("%s: %s of %s (%s %s) %.4f, stated %s" % (at, key, p, mm, e, v, value))
    # a generated clock on every generator's P, and none elsewhere
    on_pin = {}
    for n, defs in sorted(gen_clocks.items()):
        for at, source, master, edges, objs, extra in defs:
            for o in objs:
                on_pin.setdefault(o, []).append((at, n, source, master, edges, extra))
    want = {("pin", "%s/%s" % (g, spec["gen_pin"])): g for g in gens}
    for o in sorted(set(on_pin) - set(want)):
        bad["pulse_clock"].append("%s: generated clock %s on %s %s, not a generator's %s"
                                  % (on_pin[o][0][0], on_pin[o][0][1], o[0], o[1], spec["gen_pin"]))
    for o, g in sorted(want.items()):
        defs = on_pin.get(o, [])
        if len(defs) != 1:
            bad["pulse_clock"].append("%s: %d generated clocks on %s (one stated)" % (name, len(defs), o[1]))
            continue
        at, n, source, master, edges, extra = defs[0]
        src = ("pin", "%s/%s" % (g, spec["gen_source"]))
        if source != [src]:
            bad["pulse_clock"].append("%s: %s's source %s, stated %s" % (at, n, source, src[1]))
        if master != [("clock", cn)]:
            bad["pulse_clock"].append("%s: %s's master %s, stated %s" % (at, n, master or "none", cn))
        if edges is None or edges.split() != spec["gen_edges"].split():
            bad["pulse_clock"].append("%s: %s's edges %s, stated {%s}" % (at, n, edges, spec["gen_edges"]))
        if extra:
            bad["pulse_clock"].append("%s: %s with %s, not stated" % (at, n, " ".join(extra)))
    # ideal before the stated step, every clock propagated from it on
    every = set(clocks) | set(gen_clocks)
    for n, ats in sorted(propagated.items()):
        if not after_cts:
            bad["propagated"].append("%s: %s propagated before step %d" % (ats[0], n, spec["propagated_from"]))
        elif n not in every:
            bad["propagated"].append("%s: %s propagated, and no such clock" % (ats[0], n))
    if after_cts:
        for n in sorted(every - set(propagated)):
            bad["propagated"].append("%s: %s is not propagated (step %d on)" % (name, n, spec["propagated_from"]))
    return after_cts


# ---- the step logs: corner, RC, extraction rules, and the SDCs they name ---------------------------------------
def hold_logs(logs, results, spec, bad):
    """(step logs read, the SDCs they name: {realpath: [(log, 'read'|'write')]}, OpenRCX rule files read)"""
    paths = sorted(glob.glob(os.path.join(logs, "*.log")))
    named, steps, rcx, yosys = {}, 0, 0, 0
    res = os.path.realpath(results)
    for p in paths:
        text = read(p)
        log = os.path.basename(p)
        libs = re.findall(r"^read_liberty (.*)$", text, re.M)
        sdcs = [("read", x) for x in re.findall(r"^read_sdc (.*)$", text, re.M)] + \
               [("write", x) for x in re.findall(r"^write_sdc (?:-no_timestamp )?(.*)$", text, re.M)]
        ylibs = [x for m in YOSYS_LIBERTY.finditer(text)
                 for x in ([m.group(1)] if m.group(1) else re.findall(r" -liberty (\S+)", m.group(0)))]
        if ylibs:
            steps, yosys = steps + 1, yosys + 1
            if sorted(set(os.path.realpath(x) for x in ylibs)) != spec["liberty"]:
                bad["liberty"].append("%s: Yosys read %s, stated %s" % (
                    log, " ".join(sorted(set(ylibs))), " ".join(spec["liberty"])))
        for m in RCX_RULES.finditer(text):
            rcx += 1
            if os.path.realpath(m.group(1)) != spec["rcx_rules"]:
                bad["rcx_rules"].append("%s: OpenRCX read %s, stated %s" % (log, m.group(1), spec["rcx_rules"]))
        if not libs and not sdcs:
            continue
        steps += 1
        for how, x in sdcs:
            if len(x.split()) != 1:
                raise Unread("%s: %s_sdc %s: options this check does not read" % (p, how, x))
            if os.path.dirname(os.path.realpath(x)) != res:
                bad["other"].append("%s: %s_sdc %s, outside the run's results %s" % (log, how, x, results))
            named.setdefault(os.path.realpath(x), []).append((log, how))
        got = sorted(os.path.realpath(x) if len(x.split()) == 1 else "(%s)" % x for x in libs)
        if got != spec["liberty"]:
            bad["liberty"].append("%s: read_liberty %s, stated %s" % (
                log, " ".join(libs) or "none", " ".join(spec["liberty"])))
        rcs = []
        for x in re.findall(r"^source (\S+)\s*$", text, re.M):
            if RC_COMMAND.search(read(x)):
                rcs.append(os.path.realpath(x))
        if libs and rcs != [spec["rc"]]:
            bad["rc"].append("%s: RC from %s, stated %s" % (log, " ".join(rcs) or "no script", spec["rc"]))
    if not steps:
        raise Unread("%s: no step log (none reads a Liberty or an SDC)" % logs)
    if not yosys:
        raise Unread("%s: no Yosys log names the Liberties synthesis read" % logs)
    if not rcx:
        raise Unread("%s: no log says which rules OpenRCX read (RCX-0435): the routed block was not extracted" % logs)
    return steps, named, rcx


def check(a, spec):
    ports, gens = read_netlist(a.netlist, spec["design"], spec["gen_master"])
    bad = {k: [] for k in ITEMS}
    steps, named, rcx = hold_logs(a.logs, a.results, spec, bad)
    own = read(a.design_sdc)
    writers = {l for uses in named.values() for l, how in uses if how == "write"}
    files = set(os.path.realpath(p) for p in glob.glob(os.path.join(a.results, "*.sdc"))
                if os.path.basename(p) not in NOT_READ) | set(named)
    held, ideal, prop = [], 0, 0
    for f in sorted(files):
        if not os.path.isfile(f):
            raise Unread("%s: named by %s, and not there" % (f, ", ".join(l for l, _ in named.get(f, []))))
        if read(f) == own:
            # the design's own SDC as ORFS copied it: each step that reads it must restate it with write_sdc
            for log, how in named.get(f, []):
                if how == "read" and log not in writers:
                    bad["other"].append("%s reads the design's own %s and writes no SDC of it (not held)"
                                        % (log, os.path.basename(f)))
            continue
        held.append(os.path.basename(f))
        if hold_sdc(f, spec, ports, gens, bad):
            prop += 1
        else:
            ideal += 1
    if not ideal or not prop:
        raise Unread("%s: SDCs of %d steps before step %d and %d from it on; both are needed"
                     % (a.results, ideal, spec["propagated_from"], prop))
    return ports, gens, bad, held, steps, rcx


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("spec")
    ap.add_argument("results")
    ap.add_argument("logs")
    ap.add_argument("netlist")
    ap.add_argument("design_sdc")
    ap.add_argument("--root", default=".")
    a = ap.parse_args()
    spec = {"design": "?"}
    try:
        spec = read_spec(a.spec, a.root)
        ports, gens, bad, held, steps, rcx = check(a, spec)
    except Unread as e:
        print("BLOCK_CONSTRAINTS %s ERROR %s" % (spec["design"], e))
        return 2
    said = {
        "design": spec["design"],
        "clock": "%s on %s, %.4f ns, default waveform" % (spec["clock_name"], spec["clock_port"], spec["period"]),
        "input_delay": "%.4f ns after %s on %d ports" % (spec["input_delay"][1], spec["input_delay"][0],
                                                        len(ports["input"] - {spec["clock_port"]})),
        "output_delay": "%.4f ns before %s on %d ports" % (spec["output_delay"][1], spec["output_delay"][0],
                                                          len(ports["output"])),
        "pulse_clock": "on %s of %d generators (%s), source %s, edges {%s}" % (
            spec["gen_pin"], len(gens), " ".join(gens), spec["gen_source"], spec["gen_edges"]),
        "propagated": "ideal before step %d, all propagated from it" % spec["propagated_from"],
        "timing_derate": "every derate %s" % spec["timing_derate"],
        "design_limits": "none",
        "other": "none",
        "liberty": " ".join(os.path.basename(x) for x in spec["liberty"]) + " in %d step logs" % steps,
        "rc": os.path.basename(spec["rc"]),
        "rcx_rules": "%s (%d extraction%s)" % (os.path.basename(spec["rcx_rules"]), rcx, "s" * (rcx != 1)),
    }
    for k in ITEMS:
        if bad[k]:
            print("BLOCK_SDC %s %s FAIL %d: %s" % (spec["design"], k, len(bad[k]), "; ".join(bad[k][:4])
                                                    + ("; ..." if len(bad[k]) > 4 else "")))
        else:
            print("BLOCK_SDC %s %s PASS %s" % (spec["design"], k, said[k]))
    failed = [k for k in ITEMS if bad[k]]
    print("BLOCK_CONSTRAINTS %s %s %d SDCs held (%s)%s" % (
        spec["design"], "FAIL" if failed else "PASS", len(held), " ".join(held),
        ": " + " ".join(failed) if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
