#!/usr/bin/env python3
"""flow/cdl_resolve.py CDL SPEC OUT: write CDL with each `{name}` replaced by the spec's `name = value`.

A cell's hand-written CDL may leave a size to its spec (e.g. `l={delay_l}`), as the generator reads
it; netgen cannot evaluate such a value, so LVS reads the resolved copy.  Exit 1 (and no OUT) if a
name has no value in the spec.
"""
import os, re, sys

cdl, spec, out = sys.argv[1:4]
params = {}
for line in open(spec):
    line = line.split("#", 1)[0].strip()
    if "=" in line:
        k, v = (s.strip() for s in line.split("=", 1))
        params[k] = v
text = open(cdl).read()
missing = sorted({m for m in re.findall(r"\{(\w+)\}", text) if m not in params})
if missing:
    print(f"cdl_resolve: {cdl}: no value in {spec} for {', '.join(missing)}", file=sys.stderr)
    sys.exit(1)
tmp = out + ".tmp"
open(tmp, "w").write(re.sub(r"\{(\w+)\}", lambda m: params[m.group(1)], text))
os.replace(tmp, out)
