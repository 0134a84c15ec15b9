"""tests/checkout_copy.py -- copies of this checkout for the tests that plant a change in a copy (a case's damaged
input, a deliberate test bug as a patch) and run the copy's own code: the copy is made, and the patch applied, the
same way for each of them."""
import os, shutil, subprocess

CHECKOUT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CopyError(Exception):
    """the copy could not be made, or the patch does not apply: no verdict on the copy"""


def tracked(copy):
    """COPY, emptied first, holds the checkout's tracked files (git ls-files) as they are in the working tree"""
    shutil.rmtree(copy, ignore_errors=True)
    p = subprocess.run(["git", "ls-files", "-z"], cwd=CHECKOUT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    if p.returncode:
        raise CopyError("git ls-files in %s: %s" % (CHECKOUT, p.stdout.strip()[:120]))
    for f in p.stdout.split("\0"):
        if f and os.path.isfile(os.path.join(CHECKOUT, f)):
            os.makedirs(os.path.dirname(os.path.join(copy, f)) or copy, exist_ok=True)
            shutil.copy2(os.path.join(CHECKOUT, f), os.path.join(copy, f))


def folders(copy, names):
    """COPY, emptied first, holds the checkout's folders NAMES (no __pycache__)"""
    shutil.rmtree(copy, ignore_errors=True)
    for d in names:
        shutil.copytree(os.path.join(CHECKOUT, d), os.path.join(copy, d), ignore=shutil.ignore_patterns("__pycache__"))


def apply_patch(copy, patch):
    """PATCH (a path from the checkout's root, or absolute) applied to COPY with no fuzz; CopyError if it does not
    apply as written"""
    p = subprocess.run(["patch", "-p1", "-F0", "-s", "--forward", "--batch", "--no-backup-if-mismatch", "-d", copy,
                        "-i", os.path.join(CHECKOUT, patch)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    if p.returncode:
        raise CopyError("%s does not apply to the copy: %s" % (os.path.relpath(os.path.join(CHECKOUT, patch),
                                                                               CHECKOUT), p.stdout.strip()[-200:]))
