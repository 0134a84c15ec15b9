#!/usr/bin/env bash
# tests/port_order_test.sh [SCRATCH]: flow/port_order.py on every cell in cells/ (each must pass), and on copies
# of the views of rebank_plat_1 and rebank_inv_1 made anew each run in SCRATCH (default build/test/port_order):
#   copy/<cell>/ports              the plain copies (spec, model, LEF, every lib/rebank__*.lib, bench) must pass;
#   damage/<cell>/ports_<view>     for each view (verilog, verilog_pg, lef, liberty, bench) the copies with the
#                                  spec's first input and first output exchanged in that view alone must fail on
#                                  exactly that view (exit 1).  verilog: the exchange only without
#                                  USE_POWER_PINS, verilog_pg: only with it; liberty: in the first lib file.
# Prints `PASS <name>` or `FAIL <name> (why)`; exit 1 if any failed.
set -u
S=${1:-build/test/port_order}
VIEWS="verilog verilog_pg lef liberty bench"
DAMAGE_CELLS="rebank_plat_1 rebank_inv_1"
failed=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1 ($2)"; failed=1; }

for d in cells/*/; do
  c=$(basename "$d")
  out=$(python3 flow/port_order.py "$c" 2>&1); rc=$?
  if [ $rc -eq 0 ]; then pass "ports/$c"; else fail "ports/$c" "exit $rc: $(grep -m1 ' FAIL ' <<<"$out")"; fi
done

# damage VIEW CELL SRC DST: DST is SRC with the cell's first input and first output exchanged in VIEW
damage() {
  python3 - "$@" <<'EOF'
import re, sys
sys.path.insert(0, "flow")
import measure
view, cell, src, dst = sys.argv[1:]
ports = measure.declared_ports("cells/%s/%s.spec" % (cell, cell))
first_out = ports.index("VPWR") + 1
a, b = ports[0], ports[first_out]
swap = {a: b, b: a}
text = open(src).read()
if view in ("verilog", "verilog_pg"):
    # the header written anew: the declared order in one USE_POWER_PINS branch, the exchange in the other
    def decl(order):
        return ",\n".join("    %s %s" % ("output" if i >= first_out else "input", ports[i]) for i in order)
    pg = list(range(len(ports)))
    plain = [i for i in pg if ports[i] not in measure.SUPPLIES]
    bad = lambda order: [{0: first_out, first_out: 0}.get(i, i) for i in order]
    if view == "verilog":
        plain = bad(plain)
    else:
        pg = bad(pg)
    head = re.compile(r"(module\s+%s\s*\().*?(\)\s*;)" % re.escape(cell), re.S)
    body = "\n`ifdef USE_POWER_PINS\n%s\n`else\n%s\n`endif\n" % (decl(pg), decl(plain))
    text = head.sub(lambda m: m.group(1) + body + m.group(2), text, count=1)
elif view == "lef":
    text = re.sub(r"^(\s*(?:PIN|END)\s+)(%s|%s)(\s*)$" % (a, b), lambda m: m.group(1) + swap[m.group(2)] + m.group(3),
                  text, flags=re.M)
elif view == "liberty":
    start = re.search(r'^\s*cell\s*\(\s*"%s"\s*\)' % cell, text, re.M).start()
    nxt = re.compile(r"^\s*cell\s*\(", re.M).search(text, start + 1)
    end = nxt.start() if nxt else len(text)
    body = re.sub(r'(\bpin\s*\(\s*")(%s|%s)(")' % (a, b), lambda m: m.group(1) + swap[m.group(2)] + m.group(3),
                  text[start:end])
    text = text[:start] + body + text[end:]
elif view == "bench":
    def dut(m):
        toks = m.group(0).split()
        toks[1], toks[1 + first_out] = toks[1 + first_out], toks[1]
        return " ".join(toks)
    text = re.sub(r"^[xX]\S*\s.*\s%s[ \t]*$" % cell, dut, text, flags=re.M)
open(dst, "w").write(text)
EOF
}

for c in $DAMAGE_CELLS; do
  base=$S/$c/copy
  rm -rf "$S/$c"; mkdir -p "$base"
  cp "cells/$c/$c.spec" "cells/$c/$c.v" "lef/$c.lef" "tests/cases/$c.sp" "$base/"
  mkdir -p "$base/lib"; cp lib/rebank__*.lib "$base/lib/"
  libs=$(ls "$base"/lib/*.lib)
  first_lib=$(head -n 1 <<<"$libs")
  declare -A file=([verilog]=$base/$c.v [verilog_pg]=$base/$c.v [lef]=$base/$c.lef [liberty]=$first_lib
                   [bench]=$base/$c.sp)
  # run_po [VIEW DAMAGED_FILE]: port_order.py on the copies, VIEW's file replaced by DAMAGED_FILE
  run_po() {
    local v=$base/$c.v lef=$base/$c.lef bench=$base/$c.sp l=$libs
    case ${1:-} in
      verilog|verilog_pg) v=$2 ;; lef) lef=$2 ;; bench) bench=$2 ;; liberty) l=$(sed "1s|.*|$2|" <<<"$libs") ;;
    esac
    # $l unquoted on purpose: one argument per Liberty file
    python3 flow/port_order.py "$c" --spec "$base/$c.spec" --verilog "$v" --lef "$lef" --libs $l --bench "$bench" 2>&1
  }
  out=$(run_po); rc=$?
  if [ $rc -eq 0 ]; then pass "copy/$c/ports"; else fail "copy/$c/ports" "exit $rc: $(grep -m1 ' FAIL ' <<<"$out")"; fi
  for view in $VIEWS; do
    name=damage/$c/ports_$view
    src=${file[$view]}
    dst=$S/$c/$view/$(basename "$src")
    mkdir -p "$(dirname "$dst")"
    if ! damage "$view" "$c" "$src" "$dst"; then fail "$name" "the damaged copy was not written"; continue; fi
    if cmp -s "$src" "$dst"; then fail "$name" "the damage changed nothing"; continue; fi
    out=$(run_po "$view" "$dst"); rc=$?
    views=$(sed -n "s/^PORTS $c \([a-z_]*\) FAIL .*/\1/p" <<<"$out" | tr '\n' ' ')
    if [ $rc -eq 1 ] && [ "$views" = "$view " ]; then pass "$name"
    else fail "$name" "exit $rc, failed views: ${views:-none}, expected $view"; fi
  done
  unset file
done
exit $failed
