#!/usr/bin/env python3
"""tests/hygiene.py -- what CI needs from the project's own scripts on a fresh machine.

  python3 tests/hygiene.py imports          every Python file of flow/ and tests/ imports only the standard
                                            library, the project's own modules, klayout (the scripts run by
                                            `klayout -b -r` use the tool's own Python) and openroad/odb (those run
                                            by `openroad -python`, likewise): nothing to install from a registry
                                            (flow/deps.sh installs the rest)
  python3 tests/hygiene.py threads [BUILD]  one thread per ngspice run: every file that starts ngspice writes its
                                            run folder's .spiceinit through ngdeck.write_spiceinit, and every
                                            .spiceinit under BUILD (default build/, after the run) holds
                                            `set num_threads=1`
Prints `PASS <name>` or `FAIL <name> (why)`; exit 1 on FAIL.
"""
import ast, glob, os, re, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = sorted(glob.glob(os.path.join(ROOT, "flow", "**", "*.py"), recursive=True) + glob.glob(os.path.join(ROOT, "tests", "**", "*.py"), recursive=True))
TOOL_MODULES = {"klayout", "openroad", "odb"}


def imports():
    own = {os.path.splitext(os.path.basename(f))[0] for f in SOURCES}
    bad = []
    for f in SOURCES:
        for node in ast.walk(ast.parse(open(f).read(), f)):
            names = [a.name for a in node.names] if isinstance(node, ast.Import) else \
                [node.module] if isinstance(node, ast.ImportFrom) and node.module and not node.level else []
            for n in names:
                top = n.split(".")[0]
                if top not in sys.stdlib_module_names and top not in own and top not in TOOL_MODULES:
                    bad.append("%s imports %s" % (os.path.relpath(f, ROOT), n))
    return "PASS hygiene/python_imports (%d files)" % len(SOURCES) if not bad else \
        "FAIL hygiene/python_imports (%s)" % "; ".join(bad[:4])


def threads(build):
    bad = []
    for f in SOURCES + sorted(glob.glob(os.path.join(ROOT, "flow", "*.sh")) + glob.glob(os.path.join(ROOT, "tests", "*.sh"))):
        text = open(f).read()
        if re.search(r"""["']ngspice["'],\s*["']-b["']|^\s*ngspice\s+-b""", text, re.M) and "write_spiceinit(" not in text:
            bad.append("%s starts ngspice without ngdeck.write_spiceinit" % os.path.relpath(f, ROOT))
    inits = [os.path.join(d, ".spiceinit") for d, _, fs in os.walk(build) if ".spiceinit" in fs]
    if not inits:
        bad.append("no .spiceinit under %s (nothing simulated?)" % build)
    for f in inits:
        if not re.search(r"^set num_threads=1$", open(f).read(), re.M):
            bad.append("%s lacks 'set num_threads=1'" % os.path.relpath(f, ROOT))
    return "PASS hygiene/ngspice_one_thread (%d run folders)" % len(inits) if not bad else \
        "FAIL hygiene/ngspice_one_thread (%s)" % "; ".join(bad[:3])


if __name__ == "__main__":
    if sys.argv[1:2] == ["imports"]:
        line = imports()
    elif sys.argv[1:2] == ["threads"]:
        line = threads(sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build"))
    else:
        sys.exit(__doc__)
    print(line)
    sys.exit(0 if line.startswith("PASS") else 1)
