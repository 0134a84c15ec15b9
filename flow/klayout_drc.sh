#!/bin/sh
# flow/klayout_drc.sh -- the kit's KLayout DRC deck on one GDS top cell.
#
#   flow/klayout_drc.sh GDS TOP OUTDIR
#
# Runs $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc with -rd feol=1 -rd beol=1 -rd offgrid=1
# (without these switches the deck checks NOTHING and reports 0), writes OUTDIR/TOP.lyrdb and
# OUTDIR/TOP.klayout_drc.log, and prints
#   KLAYOUT_DRC <top> <count>
#   KLAYOUT_DRC_RULE <top> <count> <rule>      one per violated rule
# Exit 0 if count == 0, 1 if count > 0, 2 if the deck did not produce a report.
# The deck has no tap/latch-up rules (nwell.4, LU.x): Magic's drc(full) covers those.
set -u
gds=$1 top=$2 out=$3
mkdir -p "$out"
out=$(cd "$out" && pwd)                  # the deck resolves a relative report path against the GDS folder
case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
rdb=$out/$top.lyrdb log=$out/$top.klayout_drc.log
rm -f "$rdb"
if [ ! -r "$gds" ]; then echo "KLAYOUT_DRC $top ERROR cannot read $gds"; exit 2; fi
klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$gds" -rd top_cell="$top" -rd report="$rdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr="${THR:-2}" >"$log" 2>&1
rc=$?
if [ ! -s "$rdb" ]; then echo "KLAYOUT_DRC $top ERROR no report (klayout rc=$rc), see $log"; exit 2; fi
python3 - "$rdb" "$top" <<'PY'
import sys, collections
import xml.etree.ElementTree as ET
rdb, top = sys.argv[1], sys.argv[2]
root = ET.parse(rdb).getroot()
cells = [c.findtext("name") for c in root.iter("cell")]
if top not in cells:
    print("KLAYOUT_DRC %s ERROR report is for cells %s" % (top, cells)); sys.exit(2)
n = collections.Counter()
for it in root.find("items").iter("item"):
    n[(it.findtext("category") or "?").strip("'")] += 1
print("KLAYOUT_DRC %s %d" % (top, sum(n.values())))
for rule, k in sorted(n.items()):
    print("KLAYOUT_DRC_RULE %s %d %s" % (top, k, rule))
sys.exit(1 if n else 0)
PY
