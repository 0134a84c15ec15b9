#!/usr/bin/env python3
"""flow/orfs/doc_config.py DOC OUT: the make lines of a document, as a make fragment a block's config.mk includes.

A block flow (block/config.mk) takes its Rebank lines from docs/using-rebank.md itself rather than a copy of them:
every ```make fenced block of DOC, in the document's order, an indented one (inside a list item) too, goes to OUT,
each under a comment line naming DOC and the line its fence opens on; a block's lines lose the fence's indent.
Refused, with one line on stderr, exit 1 and no OUT written: a DOC without any ```make block, a fence that is never
closed (at the end of DOC, or at another fence that opens inside the block), a line indented less than its fence,
and a line that make would read differently from what it shows: a value followed by a `# comment` (make keeps the
blanks before the `#` in the value, and ORFS then cannot source a hook path that ends in blanks) or a line that
ends in blanks or tabs.
"""
import os, re, sys

FENCE = re.compile(r"^([ \t]*)```make[ \t]*$")
TRAILING_COMMENT = re.compile(r"^[ \t]*[^#\s].*?[ \t]+#")


def die(doc, msg):
    print("doc_config: %s: %s" % (doc, msg), file=sys.stderr)
    sys.exit(1)


def blocks(doc, lines):
    """[(line number of the opening fence, [the block's lines without the fence's indent])] in DOC's order."""
    found, i = [], 0
    while i < len(lines):
        m = FENCE.match(lines[i])
        if not m:
            i += 1
            continue
        indent, start, body = m.group(1), i + 1, []
        i += 1
        while i < len(lines) and lines[i].strip() != "```":
            line = lines[i]
            if line.strip().startswith("```"):
                die(doc, "line %d: a fence inside the ```make block of line %d (a block not closed before it)" % (i + 1, start))
            if line.strip() and not line.startswith(indent):
                die(doc, "line %d: indented less than the ```make fence of line %d" % (i + 1, start))
            if line != line.rstrip(" \t"):
                die(doc, "line %d: ends in blanks, which make keeps in the value" % (i + 1))
            if TRAILING_COMMENT.match(line):
                die(doc, "line %d: a '# comment' after a value: make keeps the blanks before '#' in the value "
                         "(put the comment on a line of its own)" % (i + 1))
            body.append(line[len(indent):])
            i += 1
        if i == len(lines):
            die(doc, "the ```make fence of line %d is never closed" % start)
        found.append((start, body))
        i += 1
    return found


if len(sys.argv) != 3:
    sys.exit("usage: flow/orfs/doc_config.py DOC OUT")
doc, out = sys.argv[1:3]
if not os.path.isfile(doc):
    die(doc, "no such file")
found = blocks(doc, open(doc).read().split("\n"))
if not found:
    die(doc, "no ```make block")
text = "# written by flow/orfs/doc_config.py from %s: its %d ```make blocks, in order\n" % (doc, len(found))
for start, body in found:
    text += "\n# %s line %d\n%s\n" % (doc, start, "\n".join(body))
tmp = out + ".tmp"
with open(tmp, "w") as f:
    f.write(text)
os.replace(tmp, out)
print("DOC_CONFIG %s: %d make blocks, %d lines -> %s" % (doc, len(found), sum(len(b) for _, b in found), out))
