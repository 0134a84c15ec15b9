#!/usr/bin/env bash
# tests/mag_view.sh CELL: the generator's .mag view must extract (in Magic, from the .mag itself)
# to a netlist that netgen matches uniquely against the cell's CDL view cdl/CELL.cdl (the hand-written
# cells/CELL/CELL.cdl resolved from its spec).  Prints PASS/FAIL mag/CELL.
set -u
cell=$1
name=mag/$cell
out=build/magview/$cell
rm -rf "$out" && mkdir -p "$out"
[ -f "build/mag/$cell.mag" ] || { echo "FAIL $name (no build/mag/$cell.mag)"; exit 1; }
CELL=$cell MAGDIR=$PWD/build/mag OUT=$PWD/$out flow/magic.sh flow/mag_extract.tcl "$out/magic.log" MAG_EXT >/dev/null ||
    { echo "FAIL $name (extraction from the .mag failed, see $out/magic.log)"; exit 1; }
if r=$(flow/lvs.sh "$cell" "$out/$cell.mag.spice" "cdl/$cell.cdl" "$out"); then echo "PASS $name"
else echo "FAIL $name (${r:0:200})"; exit 1; fi
