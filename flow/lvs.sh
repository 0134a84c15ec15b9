#!/bin/sh
# flow/lvs.sh -- netgen LVS of an extracted cell against its schematic.
#
#   flow/lvs.sh CELL [LAYOUT_SPICE] [SCHEMATIC] [OUTDIR]
#     defaults: build/ext/CELL/CELL.lvs.spice   cdl/CELL.cdl   build/ext/CELL
#
# Uses $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl and writes OUTDIR/CELL.lvs.out (report)
# and OUTDIR/CELL.netgen.log.  netgen exits 0 whatever the result, so the report is parsed:
# PASS only if the report's LAST "Final result:" line is "Circuits match uniquely." and the report
# has no "Property errors" (W/L mismatches are reported beside a unique match).
# Prints  LVS <cell> PASS   or   LVS <cell> FAIL <why>.   Exit 0 / 1.
set -u
cell=$1
lay=${2:-build/ext/$cell/$cell.lvs.spice}
sch=${3:-cdl/$cell.cdl}
out=${4:-build/ext/$cell}
mkdir -p "$out"
rep=$out/$cell.lvs.out
rm -f "$rep"
for f in "$lay" "$sch"; do
    [ -r "$f" ] || { echo "LVS $cell FAIL cannot read $f"; exit 1; }
done
# The schematic must be a CDL netgen reads as it is: a `{name}` left to the spec (the hand-written
# cells/C/C.cdl) would only give "Property errors ... (unresolved expression)".  The resolved view is
# cdl/C.cdl (make cdl/C.cdl, flow/cdl_resolve.py); this script resolves nothing itself.
left=$(grep -n -o -E '[{][^}]*[}]?' "$sch" | head -n 1)
if [ -n "$left" ]; then
    echo "LVS $cell FAIL $sch:${left%%:*}: unresolved ${left#*:} (use the resolved view: make cdl/$cell.cdl, flow/cdl_resolve.py)"
    exit 1
fi
netgen -batch lvs "$lay $cell" "$sch $cell" \
    "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$rep" </dev/null >"$out/$cell.netgen.log" 2>&1
[ -s "$rep" ] || { echo "LVS $cell FAIL netgen wrote no report, see $out/$cell.netgen.log"; exit 1; }
final=$(grep -a "^Final result:" "$rep" | tail -n 1)
if [ "$final" != "Final result: Circuits match uniquely." ]; then
    echo "LVS $cell FAIL ${final:-no final result}"; exit 1
fi
if grep -aq "Property errors" "$rep"; then
    echo "LVS $cell FAIL property errors (see $rep)"; exit 1
fi
echo "LVS $cell PASS"
