"""flow/pdk.py -- where the process kit is: $PDK_ROOT, the folder that holds sky130A.

  root(who)       $PDK_ROOT as it is set (the kit files are root(who) + "/sky130A/...")
  path(rel, who)  os.path.join(root(who), rel)

There is no default folder.  When $PDK_ROOT is unset or empty, or holds no sky130A, the process stops with
one line on stderr and exit status 2, no traceback:
  <who>: PDK_ROOT is not set (set it to the folder that holds sky130A)
  <who>: PDK_ROOT '<value>' holds no sky130A (set it to the folder that holds sky130A)
who names the script (default: the running script, its path from the current folder).  The same holds under
`klayout -b -r` and `openroad -python`: both end with sys.exit's status and print nothing more, whereas
an uncaught exception prints a trace, and a SystemExit that carries a text ends KLayout with status 0
and prints nothing; so the line is written first and then sys.exit(2) is called.  Called from a thread
other than the main one (where SystemExit would end only that thread), the process ends at once.
Modules that scripts without the kit import (ngdeck, liberty) call it only when the kit is read, never
at import.  Standard library only.
"""
import os, sys, threading

_LOCK = threading.Lock()


def _main_script():
    f = getattr(sys.modules.get("__main__"), "__file__", None)     # absolute since Python 3.9
    if not f:
        return "flow"
    rel = os.path.relpath(f)
    return f if rel.startswith("..") else rel


def stop(who, msg):
    """write `<who>: <msg>` as the one line on stderr and end the process with status 2"""
    with _LOCK:
        sys.stdout.flush()
        sys.stderr.write("%s: %s\n" % (who or _main_script(), msg))
        sys.stderr.flush()
        if threading.current_thread() is not threading.main_thread():
            os._exit(2)
        sys.exit(2)


def root(who=None):
    """$PDK_ROOT, which must hold sky130A; else stop (one line, exit 2)"""
    p = os.environ.get("PDK_ROOT", "")
    if not p:
        stop(who, "PDK_ROOT is not set (set it to the folder that holds sky130A)")
    if not os.path.isdir(os.path.join(p, "sky130A")):
        stop(who, "PDK_ROOT '%s' holds no sky130A (set it to the folder that holds sky130A)" % p)
    return p


def path(rel, who=None):
    """a file of the kit: $PDK_ROOT/rel (rel starts with sky130A/)"""
    return os.path.join(root(who), rel)
