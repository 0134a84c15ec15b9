# flow/magic_drc.tcl -- Magic full-style DRC of one GDS top cell, flattened.
#
#   flow/magic_drc.sh GDS TOP LOG    runs it through flow/magic.sh and judges its lines with flow/drc_report.py
#   (or: GDS=... TOP=... magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl)
#   optional: WORK=dir  scratch folder (default: current folder); nothing is written except Magic's own noise.
#
# Prints   MAGIC_DRC <top> <count>
#          MAGIC_DRC_RULE <top> <tiles> <reason>      one per reason
#          MAGIC_DRC_END <top>                        after the last rule line (a log without it was cut short)
#   or     MAGIC_DRC <top> ERROR <why>               a missing file or cell, an empty layout, a count that is no number
# Exit 0 if count == 0, 1 if count > 0, 2 on any error; the verdict is flow/drc_report.py's, read from these lines.
# Notes: style drc(full) contains the tap/latch-up rules (nwell.4, LU.2, LU.3), so a lone cell
# always fails; check the cell in context (CELL_tap / CELL_array from flow/context.py).
proc verdict_error {top msg} { puts "MAGIC_DRC $top ERROR $msg"; exit 2 }
set top "?"
if {[catch {
    set gds [file normalize $::env(GDS)]   ;# before the cd to WORK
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
    if {![string is digit -strict $n]} { verdict_error $top "drc list count total gave '$n', not a count" }
    puts "MAGIC_DRC $top $n"
    foreach {why boxes} [drc listall why] {
        puts "MAGIC_DRC_RULE $top [llength $boxes] $why"
    }
    puts "MAGIC_DRC_END $top"
} err]} {
    verdict_error $top [string map {"\n" " "} $err]
}
if {$n > 0} { exit 1 }
exit 0
