#!/bin/sh
# flow/klayout_feol.sh -- the front-end rules of the kit's other KLayout deck on one GDS top cell.
#
#   flow/klayout_feol.sh GDS TOP OUTDIR
#
# The kit's sky130A_mr.drc (flow/klayout_drc.sh) has no implant enclosure of diffusion (n/psdm.5a); the kit's
# $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A.lydrc has it in its front-end group, which the deck switches off
# in its own text (FEOL = false) and no -rd option reaches.  flow/kit_feol_deck.py writes the deck's DSL text with
# that group on and the back-end and grid groups off (sky130A_mr.drc checks those) to OUTDIR/sky130A_feol.drc, from
# the kit's file at every run; this script runs it, writes OUTDIR/TOP.feol.lyrdb and OUTDIR/TOP.klayout_feol.log,
# and prints, as flow/drc_report.py reads the report:
#   KLAYOUT_DRC <top> <count>
#   KLAYOUT_DRC_RULE <top> <count> <rule>      one per violated rule
# Exit 0 if count == 0, 1 if count > 0, 2 if the deck cannot be made or did not produce a report that
# flow/drc_report.py can read (a count is never taken as 0 from a report it cannot read).
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
gds=$1 top=$2 out=$3
mkdir -p "$out"
out=$(cd "$out" && pwd)
case $gds in /*) ;; *) gds=$(pwd)/$gds ;; esac
rdb=$out/$top.feol.lyrdb log=$out/$top.klayout_feol.log deck=$out/sky130A_feol.drc
rm -f "$rdb"
if [ ! -r "$gds" ]; then echo "KLAYOUT_DRC $top ERROR cannot read $gds"; exit 2; fi
python3 "$(dirname "$0")/kit_feol_deck.py" "$deck" "${THR:-2}" || exit 2
klayout -b -r "$deck" -rd input="$gds" -rd report="$rdb" >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ] || [ ! -s "$rdb" ]; then echo "KLAYOUT_DRC $top ERROR no report or klayout rc=$rc, see $log"; exit 2; fi
python3 "$(dirname "$0")/drc_report.py" klayout "$rdb" "$top"
