#!/bin/sh
# flow/lvs.sh -- netgen LVS of an extracted cell against its schematic.
#
#   flow/lvs.sh CELL [LAYOUT_SPICE] [SCHEMATIC] [OUTDIR] [SPEC]
#     defaults: build/ext/CELL/CELL.lvs.spice   cdl/CELL.cdl   build/ext/CELL   cells/CELL/CELL.spec
#
# Uses $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl (its W/L tolerance included) and writes
# OUTDIR/CELL.lvs.out (report) and OUTDIR/CELL.netgen.log (which names the setup it read).  netgen exits 0
# whatever the result, so flow/lvs_verdict.py judges: the whole report (its last "Final result:" line
# "Circuits match uniquely." with netgen's closing line after it, no "Property errors") and the port order
# of both netlists against the cell's declared order (SPEC: inputs, VGND VNB VPB VPWR, outputs), which netgen
# never compares (it pairs top-level pins by name).
# Prints  LVS <cell> PASS   or   LVS <cell> FAIL <why>.   Exit 0 / 1 (judged) / 2 (cannot be judged).
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
cell=$1
lay=${2:-build/ext/$cell/$cell.lvs.spice}
sch=${3:-cdl/$cell.cdl}
out=${4:-build/ext/$cell}
spec=${5:-cells/$cell/$cell.spec}
mkdir -p "$out"
rep=$out/$cell.lvs.out
rm -f "$rep"
for f in "$lay" "$sch" "$spec"; do
    [ -r "$f" ] || { echo "LVS $cell FAIL cannot read $f"; exit 2; }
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
[ -s "$rep" ] || { echo "LVS $cell FAIL netgen wrote no report, see $out/$cell.netgen.log"; exit 2; }
python3 "$(dirname "$0")/lvs_verdict.py" "$cell" "$rep" "$lay" "$sch" "$spec"
