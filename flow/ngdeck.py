"""flow/ngdeck.py -- build, run and cache ngspice transient decks (used by measure.py and char.py).

A Deck is one ngspice run: a title, the model set and corner, the netlists it includes, element lines,
and .meas lines.  Deck.run() writes the deck and the ngspice log under a work folder and returns the
.meas values (floats, SI units).  Rules that make a run fail loudly (DeckError) instead of returning a
half-truth:
  - ngspice is not on PATH, exits non-zero, or prints an `Error` that is not a .meas failure;
  - a required .meas has no value (ngspice -b only prints `failed` and still exits 0).
Optional measurements (names starting with `o`) may fail: the caller decides what a missing value
means (e.g. "the latch did not capture" in a setup sweep).

Results are cached by content: sha256 over the deck text, the bytes of every included netlist, the
model file path and every flow/*.py file this package consists of.  A hit returns the stored values
without running ngspice; a miss always runs.  The cache lives in build/char/cache/ (git-ignored).

Several decks can run at once (run_decks): each ngspice is one process on one thread (`set num_threads=1`
in the .spiceinit that write_spiceinit() writes beside every deck).  Under make, extra parallelism is taken from make's jobserver (one token per
extra deck, returned when it ends); alone, from --jobs/CHAR_JOBS (default: number of CPUs).
"""
import hashlib, json, os, re, shutil, subprocess, sys, threading, time
import pdk

MODEL_SET = "sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0)"


def models():
    """the kit's model set; read when a deck is written (no $PDK_ROOT: one line, exit 2, flow/pdk.py)"""
    return pdk.root() + "/sky130A/libs.tech/combined/sky130.lib.spice"


_SECTIONS = {}


def model_section(section):
    """the lines of section SECTION of the kit's model set (models()), to write into a deck where `.lib FILE SECTION`
    stood: a comment naming the file and section, the section's own .param lines and its .include lines with each
    path made absolute (ngspice resolves them against the model file's folder, as here; a file they include resolves
    its own includes against its folder, as before).  The models are the same; the load is not: ngspice 45 took 6.2 s to read `.lib ... tt` for a deck of one
    nfet_01v8 and 0.25 s for the section's lines, with the same operating point to the last printed digit.
    A section that is missing, or holds any other statement (a nested .lib), stops the deck: DeckError naming the file
    and line."""
    if section not in _SECTIONS:
        path = models()
        lines = None                                    # None until the section's `.lib` line
        for n, raw in enumerate(open(path), 1):
            line = raw.strip()
            words = line.split()
            if lines is None:
                if words == [".lib", section]:
                    lines = ["* models: section %s of %s (flow/ngdeck.py model_section)" % (section, path)]
                continue
            if words == [".endl", section]:
                break
            if not line or line.startswith("*"):
                continue
            if words[0].lower() == ".param":
                lines.append(line)
            elif words[0].lower() == ".include" and len(words) == 2:
                lines.append(".include %s" % os.path.join(os.path.dirname(path), words[1].strip("'\"")))
            else:
                raise DeckError("%s:%d: section %s holds '%s', which flow/ngdeck.py model_section does not read"
                                % (path, n, section, line[:60]))
        else:
            raise DeckError("%s: no section '.lib %s' ... '.endl %s'" % (path, section, section) if lines is None
                            else "%s: section %s has no '.endl %s'" % (path, section, section))
        _SECTIONS[section] = lines
    return list(_SECTIONS[section])


def spinit():
    return pdk.root() + "/sky130A/libs.tech/combined/spinit"


# name: (lib section, temperature C, vdd V, liberty name)
CORNERS = {
    "tt": ("tt", 27, 1.80, "tt_027C_1v80"),
    "ss": ("ss", 125, 1.60, "ss_125C_1v60"),
    "ff": ("ff", -40, 1.95, "ff_n40C_1v95"),
    "ssn40": ("ss", -40, 1.60, "ss_n40C_1v60"),
    "fs": ("fs", 27, 1.80, "fs_027C_1v80"),
    "sf": ("sf", 27, 1.80, "sf_027C_1v80"),
}
HERE = os.path.dirname(os.path.abspath(__file__))
CODE_FILES = ("ngdeck.py", "measure.py", "char.py")
CACHE_DIR = os.environ.get("CHAR_CACHE", "build/char/cache")
# Time steps are set by the truncation-error control, tightened (the defaults are reltol=1e-3, trtol=7):
# on dfxtp_1 CLK->Q (0.5-3.4 fF) this put 50 % crossings within 0.2 ps and 20-80 % times within 2.4 %
# of a 1 ps fixed-step run with a quarter of the time points of a 4 ps maximum step, and quiet stretches
# cost almost nothing (the points did not change between a 200 ps and a 1 ns maximum step).
TIMING_OPTIONS = "reltol=3e-5 trtol=1"


class DeckError(Exception):
    pass


def write_spiceinit(workdir):
    """the kit's ngspice init for the combined models, plus one thread per ngspice run: runs go in parallel
    (one per CPU, from make's jobserver or -j), never inside one.  Every ngspice run of the flow starts in a
    folder holding this file (sim.py, pulse.py and Deck.run)."""
    text = open(spinit()).read().rstrip("\n") + "\n* one thread per ngspice run (flow/ngdeck.py write_spiceinit)\nset num_threads=1\n"
    path = os.path.join(workdir, ".spiceinit")
    if os.path.isfile(path) and open(path).read() == text:
        return
    tmp = "%s.%d.%d.tmp" % (path, os.getpid(), threading.get_ident())     # decks of one process share a folder
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def code_hash():
    h = hashlib.sha256()
    for f in CODE_FILES:
        p = os.path.join(HERE, f)
        if os.path.exists(p):
            h.update(f.encode() + b"\0" + open(p, "rb").read())
    return h.hexdigest()


_CODE_HASH = code_hash()


def fmt_t(t):
    """seconds -> ngspice time literal with ps resolution kept exactly (e.g. 1234.5p)."""
    return "%.4fp" % (t * 1e12)


class Deck:
    def __init__(self, name, corner, includes, tstop, tmax=20e-12, title=None, options=None):
        if corner not in CORNERS:
            raise DeckError("unknown corner %r (known: %s)" % (corner, " ".join(CORNERS)))
        self.name, self.corner, self.includes = name, corner, [os.path.abspath(f) for f in includes]
        self.tstop, self.tmax = tstop, tmax
        self.title = title or name
        self.options = options
        self.lines, self.meas = [], []
        self.required = set()
        self.desc = {}

    @property
    def vdd(self):
        return CORNERS[self.corner][2]

    def add(self, line):
        self.lines.append(line)

    def m(self, name, text, required=None, desc=None):
        """add `.meas tran <name> <text>`; names starting with 'o' are optional unless required=True.
        desc: what the measurement is, for the error message when it fails."""
        name = name.lower()
        if desc:
            self.desc[name] = desc
        self.meas.append(".meas tran %s %s" % (name, text))
        if required if required is not None else not name.startswith("o"):
            self.required.add(name)
        return name

    def text(self):
        lib, temp, vdd, _ = CORNERS[self.corner]
        m = models()
        L = ["* %s (flow/ngdeck.py): corner %s = %s %d C %.2f V; models %s" % (self.title, self.corner, lib, temp, vdd, m)]
        L += model_section(lib) + [".param mc_mm_switch=0", ".temp %d" % temp, ".param vdd=%g" % vdd]
        L += [".include %s" % f for f in self.includes]
        L.append(".options %s" % (self.options if self.options is not None else TIMING_OPTIONS))
        L += self.lines + self.meas
        # tstep 10p (print step only with -b), tmax bounds the internal step
        L.append(".tran 10p %s 0 %s" % (fmt_t(self.tstop), fmt_t(self.tmax)))
        L.append(".end")
        return "\n".join(L) + "\n"

    def key(self):
        h = hashlib.sha256()
        h.update(self.text().encode())
        for f in self.includes:
            if not os.path.isfile(f):
                raise DeckError("missing netlist %s" % f)
            h.update(open(f, "rb").read())
        h.update(models().encode() + _CODE_HASH.encode())
        return h.hexdigest()

    def missing_error(self, values):
        bad = sorted(n for n in self.required if n not in values)
        if not bad:
            return None
        said = list(dict.fromkeys(self.desc[n] for n in bad if n in self.desc))
        return "%d required .meas failed (%s)%s" % (len(bad), ", ".join(bad[:4]), ": " + "; ".join(said[:3]) if said else "")

    def run(self, workdir, log=None, allow_missing=False):
        """run (or fetch from the cache); returns (values dict, info dict with wall_s, cached, missing).
        A failed required .meas raises DeckError, unless allow_missing: then info['missing'] says it
        and the caller must raise (after looking at the values that did come out)."""
        key = self.key()
        cpath = os.path.join(CACHE_DIR, key[:2], key + ".json")
        dpath = os.path.join(workdir, self.name + ".sp")
        lpath = os.path.join(workdir, self.name + ".log")
        if os.path.exists(cpath):
            try:
                d = json.load(open(cpath))
                values = d["values"]
                miss = self.missing_error(values)
                if miss and not allow_missing:
                    raise DeckError("%s: %s (cached result; deck %s)" % (self.name, miss, dpath))
                return values, {"wall_s": d["wall_s"], "cached": True, "deck": self.name,
                                "missing": miss and "%s: %s (deck %s, log %s)" % (self.name, miss, dpath, lpath)}
            except (ValueError, KeyError):
                pass                                    # unreadable entry: run again
        if shutil.which("ngspice") is None:
            raise DeckError("ngspice is not on PATH")
        os.makedirs(workdir, exist_ok=True)
        write_spiceinit(workdir)
        open(dpath, "w").write(self.text())
        env = dict(os.environ, TMPDIR="/tmp")
        t0 = time.time()
        # stdout and stderr apart: ngspice's unbuffered stderr would otherwise split .meas lines
        p = subprocess.run(["ngspice", "-b", self.name + ".sp"], cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
        wall = time.time() - t0
        out = p.stdout + "\n" + p.stderr
        open(lpath, "w").write(p.stdout + "\n---- stderr ----\n" + p.stderr)
        values, failed = parse_log(p.stdout)
        errs = []
        if p.returncode != 0:
            errs.append("ngspice exited %d" % p.returncode)
        for line in out.splitlines():
            if re.match(r"\s*(Error|ERROR)\b", line) and not re.match(r"\s*Error: measure\s", line):
                errs.append(line.strip()[:160])
        if "simulation interrupted" in out or "Transient solution failed" in out or "timestep too small" in out.lower():
            errs.append("transient failed")
        miss = self.missing_error(values)
        if miss and not allow_missing:
            errs.append(miss)
        if errs:
            raise DeckError("%s: %s (deck %s, log %s)" % (self.name, "; ".join(errs[:4]), dpath, lpath))
        os.makedirs(os.path.dirname(cpath), exist_ok=True)
        tmp = cpath + ".tmp%d" % os.getpid()
        json.dump({"deck": self.name, "wall_s": round(wall, 2), "values": values}, open(tmp, "w"))
        os.replace(tmp, cpath)
        return values, {"wall_s": wall, "cached": False, "deck": self.name,
                        "missing": miss and "%s: %s (deck %s, log %s)" % (self.name, miss, dpath, lpath)}


def parse_log(out):
    values, failed = {}, set()
    for m in re.finditer(r"^(\w+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", out, re.M):
        values[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^(\w+)\s+=\s+failed", out, re.M):
        failed.add(m.group(1).lower())
    return values, failed


# ---- parallel runs: make's jobserver, or a fixed number of jobs ----------------------------------
class Jobserver:
    """Acquire/release make jobserver tokens (GNU make 4.4 fifo or pipe fds); the first job is free."""

    def __init__(self, jobs=None):
        self.fifo = self.rfd = self.wfd = None
        self.free = threading.Semaphore(1)
        self.local = None
        mf = os.environ.get("MAKEFLAGS", "")
        m = re.search(r"--jobserver-auth=(\S+)", mf)
        if m and jobs is None:
            a = m.group(1)
            try:
                if a.startswith("fifo:"):
                    fd = os.open(a[5:], os.O_RDWR)
                    self.rfd = self.wfd = fd
                else:
                    r, w = (int(x) for x in a.split(","))
                    os.fstat(r), os.fstat(w)
                    self.rfd, self.wfd = r, w
            except (OSError, ValueError):
                self.rfd = self.wfd = None
        if self.rfd is None:
            n = jobs or int(os.environ.get("CHAR_JOBS", "0")) or os.cpu_count() or 1
            if "-j" not in mf and "jobserver" not in mf and os.environ.get("MAKELEVEL") and not jobs:
                n = 1                                   # under make without -j: serial
            self.local = threading.Semaphore(max(1, n - 1))

    def acquire(self):
        """returns a release callable."""
        if self.free.acquire(blocking=False):
            return self.free.release
        if self.local is not None:
            self.local.acquire()
            return self.local.release
        while True:
            if self.free.acquire(blocking=False):
                return self.free.release
            try:
                import select
                r, _, _ = select.select([self.rfd], [], [], 0.2)
                if r:
                    tok = os.read(self.rfd, 1)
                    if tok:
                        return lambda t=tok: os.write(self.wfd, t)
            except BlockingIOError:
                pass


_JS = None


def jobserver(jobs=None):
    global _JS
    if _JS is None:
        _JS = Jobserver(jobs)
    return _JS


def run_decks(decks, workdir, progress=None, allow_missing=False):
    """run several decks concurrently (jobserver-limited); returns list of (values, info) in order.
    Raises the first DeckError after all runs ended."""
    models()                                    # no kit: stop here (one line), not in a run's thread
    js = jobserver()
    res, errs = [None] * len(decks), []
    threads = []

    def one(i, d):
        rel = js.acquire()
        try:
            res[i] = d.run(workdir, allow_missing=allow_missing)
            if progress:
                progress(d, res[i][1])
        except DeckError as e:
            errs.append(str(e))
        finally:
            rel()

    for i, d in enumerate(decks):
        t = threading.Thread(target=one, args=(i, d))
        t.start()
        threads.append(t)
    for t in threads:
        t.join()
    if errs:
        raise DeckError(errs[0] if len(errs) == 1 else "%s (and %d more)" % (errs[0], len(errs) - 1))
    return res


# ---- piecewise-linear stimuli --------------------------------------------------------------------
class Wave:
    """A PWL voltage: initial level 0/1 and edges (t50, level, slew20-80).  Ramps are linear 0-100 %
    over slew/0.6 centred on t50, so the 20-80 % time equals the slew and 50 % falls at t50."""

    def __init__(self, level=0):
        self.level0, self.edges = level, []

    def edge(self, t50, level, slew):
        cur = self.edges[-1][1] if self.edges else self.level0
        if level == cur:
            return self
        if self.edges:
            tp, _, sp = self.edges[-1]
            if t50 - slew / 1.2 < tp + sp / 1.2 + 1e-13:
                raise DeckError("overlapping edges at %.4g s and %.4g s" % (tp, t50))
        self.edges.append((t50, level, slew))
        return self

    def level_at(self, t):
        lv = self.level0
        for t50, l, _ in self.edges:
            if t50 <= t:
                lv = l
        return lv

    def pwl(self, vdd_expr="{vdd}"):
        v = lambda l: vdd_expr if l else "0"
        pts = ["0 %s" % v(self.level0)]
        cur = self.level0
        for t50, l, s in self.edges:
            r = s / 0.6
            pts.append("%s %s %s %s" % (fmt_t(t50 - r / 2), v(cur), fmt_t(t50 + r / 2), v(l)))
            cur = l
        return "pwl(%s)" % " ".join(pts)


def progress_printer(prefix):
    lock = threading.Lock()

    def p(deck, info):
        with lock:
            print("%s %s %s %.1fs" % (prefix, deck.name, "cached" if info["cached"] else "ran", info["wall_s"]),
                  file=sys.stderr, flush=True)
    return p
