# flow/orfs/block_pwr_netlist.tcl -- the block's power-aware netlist, the schematic side of its LVS.
#
#   ODB=.../6_final.odb OUT=file.v LIBS="kit.lib rebank.lib" openroad -no_init -exit flow/orfs/block_pwr_netlist.tcl
#
# Why not ORFS's 6_final.v: it has no power pins, so every cell's VPWR/VGND would float, and it leaves out the
# physical-only masters (fill, tap); write_verilog -include_pwr_gnd from the final database keeps both (fill and tap
# cells hold no device: netgen flattens them away; shared/notes/block-flow.md section 4).  The liberties are read
# first, as in ORFS's own final step, so that every master is known with its pin directions.
# Prints  BLOCK_PWR_NETLIST <block> OK instances=<n>   or   BLOCK_PWR_NETLIST <block> ERROR <why>   (exit 0 / 2)
proc verdict_error {msg} { puts "BLOCK_PWR_NETLIST ? ERROR $msg"; exit 2 }
foreach v {ODB OUT LIBS} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { verdict_error "environment variable $v is not set" }
}
foreach f [concat $::env(LIBS) [list $::env(ODB)]] {
    if {![file readable $f]} { verdict_error "cannot read $f" }
}
if {[catch {
    foreach lib $::env(LIBS) { read_liberty $lib }
    read_db $::env(ODB)
    set block [ord::get_db_block]
    set n [llength [$block getInsts]]
    write_verilog -include_pwr_gnd $::env(OUT)
} err]} {
    verdict_error [string map {"\n" " "} $err]
}
puts "BLOCK_PWR_NETLIST [$block getName] OK instances=$n"
exit 0
