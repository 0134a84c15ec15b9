# rebank_pulse_place.tcl -- ORFS POST_GLOBAL_PLACE_TCL hook (Rebank pulse family)
#
# Each pulse generator (rebank_dpgen_*) and the latches on its P net are stacked in one column: the generator
# in a row, its latches in the rows above and below it (+1, -1, +2, -2, ...), each latch shifted (and mirrored
# if need be) so that its P pin lies over the generator's P pin and its PB pin on the same side as the
# generator's PB.  P and PB then route as short vertical wires (2.72 um per latch row).  The column goes to the
# free place nearest to where global placement left the group, with status FIRM: detailed placement, CTS and
# the repairs place everything else around it and never move it.
proc rebank_by_name {a b} { string compare [$a getName] [$b getName] }
proc rebank_pin_x {master pin} {   ;# mean centre x of a pin's shapes, in the master's own (R0) frame
  set s 0.0; set n 0
  foreach mp [[$master findMTerm $pin] getMPins] {
    foreach b [$mp getGeometry] { set s [expr {$s + ([$b xMin] + [$b xMax]) / 2.0}]; incr n }
  }
  return [expr {$s / $n}]
}
proc rebank_pulse_place {} {
  set block [ord::get_db_block]
  set dbu   [$block getDbUnitsPerMicron]
  set rowsy [dict create]                 ;# row yMin -> rows (a row may be cut in pieces at one y)
  foreach r [$block getRows] { dict lappend rowsy [[$r getBBox] yMin] $r }
  set r0    [lindex [$block getRows] 0]
  set sw    [[$r0 getSite] getWidth]
  set rh    [[$r0 getSite] getHeight]
  set fixed [dict create]                 ;# row yMin -> {x0 x1} of fixed cells (tap cells, columns so far)
  set gens  {}
  foreach i [$block getInsts] {
    if {[$i getPlacementStatus] in {FIRM LOCKED COVER}} {
      set b [$i getBBox]
      for {set y [$b yMin]} {$y < [$b yMax]} {incr y $rh} { dict lappend fixed $y [list [$b xMin] [$b xMax]] }
    }
    if {[string match rebank_dpgen_* [[$i getMaster] getName]]} { lappend gens $i }
  }
  foreach g [lsort -command rebank_by_name $gens] {
    set lats {}
    foreach it [[[$g findITerm P] getNet] getITerms] { if {[$it getInst] ne $g} { lappend lats [$it getInst] } }
    set lats [lsort -command rebank_by_name $lats]
    # the column relative to the generator: {inst row-offset x-offset mirrored}
    set gm [$g getMaster]; set gp [rebank_pin_x $gm P]; set gside [expr {[rebank_pin_x $gm PB] > $gp}]
    set col [list [list $g 0 0 0]]; set k 0
    foreach l $lats {
      set m [$l getMaster]; set lp [rebank_pin_x $m P]
      set fl [expr {([rebank_pin_x $m PB] > $lp) != $gside}]
      if {$fl} { set lp [expr {[$m getWidth] - $lp}] }
      incr k
      lappend col [list $l [expr {$k % 2 ? ($k + 1) / 2 : -$k / 2}] [expr {int(round(($gp - $lp) / $sw)) * $sw}] $fl]
    }
    # where global placement left the group
    set cx 0.0; set cy 0.0
    foreach e $col { set b [[lindex $e 0] getBBox]
      set cx [expr {$cx + ([$b xMin] + [$b xMax]) / 2.0}]; set cy [expr {$cy + ([$b yMin] + [$b yMax]) / 2.0}] }
    set cx [expr {$cx / [llength $col]}]; set cy [expr {$cy / [llength $col]}]
    # nearest free column: every cell inside a row, clear of fixed cells
    set best {}
    foreach r [$block getRows] {
      set rb [$r getBBox]; set y [$rb yMin]
      for {set x [$rb xMin]} {$x + [$gm getWidth] <= [$rb xMax]} {incr x $sw} {
        set cost [expr {abs($y + $rh / 2.0 - $cy) + abs($x + [$gm getWidth] / 2.0 - $cx)}]
        if {$best ne {} && $cost >= [lindex $best 0]} continue
        set ok 1; set boxes {}
        foreach e $col {
          lassign $e c dr dx fl
          set yy [expr {$y + $dr * $rh}]; set x0 [expr {$x + $dx}]; set x1 [expr {$x0 + [[$c getMaster] getWidth]}]
          set inrow 0
          if {[dict exists $rowsy $yy]} {
            foreach rr [dict get $rowsy $yy] {
              set b [$rr getBBox]; if {$x0 >= [$b xMin] && $x1 <= [$b xMax]} { set inrow $rr }
            }
          }
          if {$inrow eq 0} { set ok 0; break }
          if {[dict exists $fixed $yy]} {
            foreach f [dict get $fixed $yy] { if {$x0 < [lindex $f 1] && $x1 > [lindex $f 0]} { set ok 0; break } }
          }
          if {!$ok} break
          lappend boxes [list $x0 $yy $x1 [$inrow getOrient]]
        }
        if {$ok} { set best [list $cost $boxes] }
      }
    }
    if {$best eq {}} { utl::error FLW 901 "rebank_pulse_place: no free column for [$g getName] and its [llength $lats] latches" }
    foreach e $col b [lindex $best 1] {
      lassign $e c dr dx fl; lassign $b x0 yy x1 ro
      set o [expr {$fl ? ($ro eq "R0" ? "MY" : "R180") : $ro}]   ;# mirrored about y in an R0 or an MX row
      place_inst -name [$c getName] -location [list [expr {double($x0) / $dbu}] [expr {double($yy) / $dbu}]] \
        -orientation $o -status FIRM
      dict lappend fixed $yy [list $x0 $x1]
    }
    lassign [lindex $best 1 0] x0 yy
    puts "REBANK_PULSE_PLACE [$g getName] + [llength $lats] latches: column at x [expr {double($x0) / $dbu}] um, generator row y [expr {double($yy) / $dbu}] um"
  }
}
rebank_pulse_place
