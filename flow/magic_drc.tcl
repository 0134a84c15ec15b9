# flow/magic_drc.tcl -- Magic full-style DRC of one GDS top cell, flattened.
#
#   GDS=build/ctx/CELL_tap.gds TOP=CELL_tap flow/magic.sh flow/magic_drc.tcl LOG MAGIC_DRC
#   (or directly: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl)
#   optional: WORK=dir  scratch folder (default: current folder); nothing is written except Magic's own noise.
#
# Prints   MAGIC_DRC <top> <count>
#          MAGIC_DRC_RULE <top> <tiles> <reason>      one per reason
# Exit 0 if count == 0, 1 if count > 0, 2 on any error (missing file / cell / empty layout).
# Notes: style drc(full) contains the tap/latch-up rules (nwell.4, LU.2, LU.3), so a lone cell
# always fails; check the cell in context (CELL_tap / CELL_array from flow/context.py).
proc verdict_error {top msg} { puts "MAGIC_DRC $top ERROR $msg"; exit 2 }
set top "?"
if {[catch {
    set gds $::env(GDS)
    set top $::env(TOP)
    if {![file readable $gds]} { verdict_error $top "cannot read $gds" }
    if {[info exists ::env(WORK)]} { cd $::env(WORK) }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { verdict_error $top "no cell $top in $gds" }
    load $top
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    set bb [box values]
    if {[lindex $bb 2] <= [lindex $bb 0]} { verdict_error $top "empty layout" }
    box grow c 2um                 ;# drc listall only lists markers inside the box
    drc style drc(full)
    drc euclidean on
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    puts "MAGIC_DRC $top $n"
    foreach {why boxes} [drc listall why] {
        puts "MAGIC_DRC_RULE $top [llength $boxes] $why"
    }
} err]} {
    verdict_error $top [string map {"\n" " "} $err]
}
if {$n > 0} { exit 1 }
exit 0
