# rebank_cells.tcl -- what the five hooks of docs/using-rebank.md section 3 share (each hook sources it).
# rebank_cells: the hand-instantiated Rebank cells, selected by master.
# rebank_hook NAME: the hook's one log line, `REBANK_HOOK NAME dont_touch=<n> cells` (n: the block's instances
# that are dont_touch after the hook), and after POST_CTS ` unpowered=<m>` (supply pins on no net, must be 0).
proc rebank_cells {} {
  return [get_cells -hierarchical -filter "ref_name =~ rebank_*"]
}
proc rebank_hook {name {unpowered 0}} {
  set dt 0
  foreach i [[ord::get_db_block] getInsts] { if {[$i isDoNotTouch]} { incr dt } }
  set line "REBANK_HOOK $name dont_touch=$dt cells"
  if {$unpowered} {
    set n 0
    foreach it [[ord::get_db_block] getITerms] {
      if {[[$it getMTerm] getSigType] in {POWER GROUND} && [$it getNet] eq "NULL"} { incr n }
    }
    append line " unpowered=$n"
  }
  puts $line
}
