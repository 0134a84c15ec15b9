# flow/mag_extract.tcl -- extract a cell from its .mag view (not its GDS), for an LVS of that view.
# env: CELL, MAGDIR (folder of CELL.mag), OUT (folder for the .ext files and CELL.mag.spice).
# Prints MAG_EXT <cell> OK when the netlist was written.
set cell $::env(CELL)
addpath $::env(MAGDIR)
load $cell
select top cell
cd $::env(OUT)
extract path .
extract all
ext2spice lvs
ext2spice -o $cell.mag.spice
if {[file exists $cell.mag.spice]} { puts "MAG_EXT $cell OK" }
quit -noprompt
