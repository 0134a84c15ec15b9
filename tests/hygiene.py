#!/usr/bin/env python3
"""tests/hygiene.py -- what CI needs from the project's own scripts on a fresh machine.

  python3 tests/hygiene.py imports          every Python file of flow/ and tests/ imports only the standard
                                            library, the project's own modules, klayout (the scripts run by
                                            `klayout -b -r` use the tool's own Python) and openroad/odb (those run
                                            by `openroad -python`, likewise): nothing to install from a registry
                                            (flow/deps.sh installs the rest)
  python3 tests/hygiene.py independent [FLOW]
                                            check (b)'s simulation goes through none of the characterizer's code:
                                            flow/lib_resim.py and every module it imports (transitively) import
                                            none of measure, char, liberty; of ngdeck it uses write_spiceinit
                                            alone; the functions of check (b) in flow/lib_check.py import nothing
                                            but lib_resim (FLOW: another copy of flow/, for the damaged one)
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


CHARACTERIZER = {"measure", "char", "liberty"}
CHECK_B = ("check_interp", "compare_entries", "liberty_entries", "liberty_value", "outside", "unreadable")


def imported(nodes):
    out = set()
    for node in nodes:
        if isinstance(node, ast.Import):
            out |= {a.name.split(".")[0] for a in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            out.add(node.module.split(".")[0])
    return out


def independent(flow):
    own = {os.path.splitext(f)[0] for f in os.listdir(flow) if f.endswith(".py")}
    trees, bad = {}, []

    def tree(m):
        if m not in trees:
            trees[m] = ast.parse(open(os.path.join(flow, m + ".py")).read(), m + ".py")
        return trees[m]

    seen, todo = set(), ["lib_resim"]
    while todo:                       # module-level imports, transitively
        m = todo.pop()
        if m in seen:
            continue
        seen.add(m)
        top = outside_functions(tree(m))
        todo += sorted(imported(top) & own)
    if seen & CHARACTERIZER:
        bad.append("lib_resim.py reaches %s" % " ".join(sorted(seen & CHARACTERIZER)))
    used = {n.attr for n in ast.walk(tree("lib_resim"))
            if isinstance(n, ast.Attribute) and isinstance(n.value, ast.Name) and n.value.id == "ngdeck"}
    if used - {"write_spiceinit"}:
        bad.append("lib_resim.py uses ngdeck.%s" % " ngdeck.".join(sorted(used - {"write_spiceinit"})))
    funcs = {n.name: n for n in tree("lib_check").body if isinstance(n, ast.FunctionDef)}
    for f in CHECK_B:
        if f not in funcs:
            bad.append("flow/lib_check.py has no function %s" % f)
        elif imported(ast.walk(funcs[f])) - {"lib_resim"}:
            bad.append("lib_check.%s imports %s" % (f, " ".join(sorted(imported(ast.walk(funcs[f])) - {"lib_resim"}))))
    return "PASS hygiene/independent_check (lib_resim.py reaches %s)" % " ".join(sorted(seen)) if not bad else \
        "FAIL hygiene/independent_check (%s)" % "; ".join(bad[:3])


def outside_functions(node):
    """the nodes of a module that no function encloses (its imports at load time)"""
    out = []
    for c in ast.iter_child_nodes(node):
        if not isinstance(c, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            out.append(c)
            out += outside_functions(c)
    return out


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
    elif sys.argv[1:2] == ["independent"]:
        line = independent(sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "flow"))
    elif sys.argv[1:2] == ["threads"]:
        line = threads(sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build"))
    else:
        sys.exit(__doc__)
    print(line)
    sys.exit(0 if line.startswith("PASS") else 1)
