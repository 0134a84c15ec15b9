#!/bin/sh
# flow/lef_check.sh -- LEF sign-off of one cell.
#
#   flow/lef_check.sh CELL [LEF] [GDS] [CDL] [OUTDIR]
#     defaults: lef/CELL.lef  build/gds/CELL.gds  cdl/CELL.cdl  build/check/CELL
#
# (a) OpenROAD reads the kit tech LEF sky130_fd_sc_hd__nom.tlef plus LEF; any [WARNING or [ERROR line
#     in its output is a failure (exit codes of openroad are not trusted), and the macro CELL must
#     exist afterwards with SITE unithd.
# (b) flow/lef_check.py: pin RECTs inside their GDS shapes and on the right net, SIZE = boundary,
#     pins = CDL ports.
# Prints  LEF <cell> PASS   or   LEF <cell> FAIL <why>  (plus the LEFGDS line of part b).  Exit 0 / 1.
set -u
. "$(dirname "$0")/pdk.sh"          # no $PDK_ROOT: one line, exit 2
here=$(cd "$(dirname "$0")" && pwd)
cell=$1
lef=${2:-lef/$cell.lef}
gds=${3:-build/gds/$cell.gds}
cdl=${4:-cdl/$cell.cdl}
out=${5:-build/check/$cell}
mkdir -p "$out"
log=$out/lef_openroad.log
[ -r "$lef" ] || { echo "LEF $cell FAIL cannot read $lef"; exit 1; }
tcl=$out/lef_openroad.tcl
cat >"$tcl" <<TCL
read_lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef}
read_lef {$lef}
set m [[ord::get_db] findMaster {$cell}]
if {\$m eq "NULL" || \$m eq ""} { puts "LEFOR NOMASTER" } else { puts "LEFOR MASTER [[\$m getSite] getName] [\$m getWidth] [\$m getHeight]" }
TCL
openroad -no_init -exit "$tcl" </dev/null >"$log" 2>&1
a_ok=1
if grep -aq "\[WARNING\|\[ERROR\|^Error" "$log"; then
    a_ok=0; why="openroad: $(grep -a "\[WARNING\|\[ERROR\|^Error" "$log" | head -n 1)"
elif ! grep -aq "^LEFOR MASTER unithd " "$log"; then
    a_ok=0; why="openroad: macro $cell not read with SITE unithd, see $log"
fi
b=$(klayout -b -r "$here/lef_check.py" -rd cell="$cell" -rd lef="$lef" -rd gds="$gds" -rd cdl="$cdl" 2>&1)
b_rc=$?
echo "$b" | grep -a "^LEFGDS"
if [ $a_ok = 1 ] && [ $b_rc = 0 ] && echo "$b" | grep -aq "^LEFGDS $cell PASS"; then
    echo "LEF $cell PASS"; exit 0
fi
[ $a_ok = 1 ] && why="layout check failed"
echo "LEF $cell FAIL $why"; exit 1
