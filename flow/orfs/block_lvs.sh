#!/bin/sh
# flow/orfs/block_lvs.sh -- netgen LVS of a block's merged GDS against its power-aware netlist.
#
#   flow/orfs/block_lvs.sh GDS TOP PWR_V OUTDIR CDL...
#
# GDS the merged layout (ORFS's 6_final.gds), TOP its top cell, PWR_V the block's netlist with power pins
# (flow/orfs/block_pwr_netlist.tcl), CDL... the CDL views of the Rebank cells (cdl/rebank_*.cdl).
# 1. Magic extracts GDS into OUTDIR/ext (flow/orfs/block_ext.tcl; its chatter in OUTDIR/ext/magic_ext.log).
# 2. netgen compares it with the schematic: the kit's spice netlist, then each CDL view, then PWR_V, read into one
#    netlist (its instances resolve to those subcircuits), with the kit's netgen setup; report OUTDIR/TOP.lvs.out,
#    chatter OUTDIR/netgen.log.  ORFS's own `make lvs` (KLayout) cannot read the cells' CDL, hence Magic and netgen
#    (docs/using-rebank.md section 7).
# 3. flow/orfs/block_lvs_verdict.py judges the report (netgen exits 0 whatever it found).
# Prints  BLOCK_EXT <top> OK ... (or ERROR), then  LVS <top> PASS ...  or  LVS <top> FAIL <why>.
# Exit 0 pass, 1 a judged mismatch, 2 when nothing can be judged (a missing input, no extraction, no report).
set -u
here=$(dirname "$0")
. "$here/../pdk.sh"          # no $PDK_ROOT: one line, exit 2
[ $# -ge 5 ] || { echo "usage: flow/orfs/block_lvs.sh GDS TOP PWR_V OUTDIR CDL..." >&2; exit 2; }
gds=$1 top=$2 pwrv=$3 out=$4; shift 4
kitspice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for f in "$gds" "$pwrv" "$kitspice" "$setup" "$@"; do
    [ -r "$f" ] || { echo "LVS $top FAIL cannot read $f"; exit 2; }
done
mkdir -p "$out"
out=$(cd "$out" && pwd)
rep=$out/$top.lvs.out
rm -rf "$rep" "$out/ext"
GDS=$gds TOP=$top OUT=$out/ext "$here/../magic.sh" "$here/block_ext.tcl" "$out/ext/magic_ext.log" BLOCK_EXT \
    || { echo "LVS $top FAIL no extraction, see $out/ext/magic_ext.log"; exit 2; }
# netgen's batch script: paths are written as Tcl words in braces (no substitution)
{
    echo "set layout [readnet spice {$out/ext/$top.spice}]"
    echo "set schem [readnet spice {$kitspice}]"
    for c in "$@"; do echo "readnet spice {$(cd "$(dirname "$c")" && pwd)/$(basename "$c")} \$schem"; done
    echo "readnet verilog {$(cd "$(dirname "$pwrv")" && pwd)/$(basename "$pwrv")} \$schem"
    echo "lvs \"\$layout $top\" \"\$schem $top\" {$setup} {$rep}"
} > "$out/lvs.tcl"
netgen -batch source "$out/lvs.tcl" </dev/null >"$out/netgen.log" 2>&1
[ -s "$rep" ] || { echo "LVS $top FAIL netgen wrote no report, see $out/netgen.log"; exit 2; }
python3 "$here/block_lvs_verdict.py" "$top" "$rep"
