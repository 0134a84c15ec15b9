# flow/orfs/block_ext.tcl -- Magic extraction of a block's merged GDS, the layout side of its LVS.
#
#   GDS=.../6_final.gds TOP=rebank_regfile OUT=dir flow/magic.sh flow/orfs/block_ext.tcl dir/magic_ext.log BLOCK_EXT
#
# Hierarchical: every cell (kit, Rebank, via) is extracted on its own and written as a subcircuit, so netgen
# compares each Rebank cell at transistor level against its CDL view as well as the block's connections.
# `gds readonly true` keeps the cells as the GDS has them (no cell is rewritten from Magic's own view).  Magic
# writes one .ext file per cell into the current folder, so it runs in OUT (a folder of its own).
# Writes   OUT/TOP.spice   (ext2spice lvs: devices only)
# Prints   BLOCK_EXT <top> OK subckts=<n> instances=<n> (X lines: transistors and cells)   or   BLOCK_EXT <top> ERROR <why>   (exit 0 / 2)
proc verdict_error {top msg} { puts "BLOCK_EXT $top ERROR $msg"; exit 2 }
set top "?"
if {[catch {
    foreach v {GDS TOP OUT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { verdict_error $top "environment variable $v is not set" }
    }
    set top $::env(TOP)
    set gds [file normalize $::env(GDS)]
    set out [file normalize $::env(OUT)]
    if {![file readable $gds]} { verdict_error $top "cannot read $gds" }
    file mkdir $out
    cd $out
    gds readonly true
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} { verdict_error $top "no cell $top in $gds" }
    load $top
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $top.spice
    set fh [open $top.spice]; set t [read $fh]; close $fh
    set nsub [regexp -all -line {^\.subckt } $t]
    set ndev [regexp -all -line {^X} $t]
    if {![regexp -line "^\\.subckt $top " $t]} { verdict_error $top "no .subckt $top in $out/$top.spice" }
    if {$ndev == 0} { verdict_error $top "no device or instance in $out/$top.spice" }
} err]} {
    verdict_error $top [string map {"\n" " "} $err]
}
puts "BLOCK_EXT $top OK subckts=$nsub instances=$ndev"
exit 0
