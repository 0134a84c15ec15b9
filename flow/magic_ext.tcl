# flow/magic_ext.tcl -- Magic extraction of one cell from GDS, ports in the schematic's order.
#
#   CELL=rebank_inv_1 flow/magic.sh flow/magic_ext.tcl build/ext/rebank_inv_1/magic_ext.log MAGIC_EXT
#   CELL=sky130_fd_sc_hd__inv_1 KIT=1 flow/magic.sh ...     (kit cell, read from the kit GDS)
# Environment (paths relative to the current folder, which should be the repository root):
#   CELL   cell / GDS top cell name (required)
#   GDS    default build/gds/CELL.gds;  KIT=1: the kit GDS $PDK_ROOT/.../sky130_fd_sc_hd.gds
#   REF    netlist whose .subckt CELL line gives the port order;
#          default cdl/CELL.cdl (the resolved CDL view);  KIT=1: the kit spice netlist (its .subckt line is copied to OUT/CELL.ref.spice)
#   OUT    default build/ext/CELL.  Magic runs with OUT as its folder, so the .ext files land there.
# Writes   OUT/CELL.lvs.spice   devices only (ext2spice lvs)          -> for netgen
#          OUT/CELL.pex.spice   devices + all parasitic caps (cthresh 0) -> for ngspice
# Prints   MAGIC_EXT <cell> OK devices=<n> caps=<n> ports=<p1,p2,...>   or   MAGIC_EXT <cell> FAIL <why>
# Exit 0 / 1 (fail) / 2 (error).
# How ports arise: the pin labels are GDS texts on 67/5, 68/5, 64/5, 64/59, which Magic reads as
# plain text labels; `readspice REF` turns the labels named like REF's ports into ports, in REF's
# order.  The script then checks that both netlists' .subckt line is exactly REF's port list.
proc verdict {cell word msg code} { puts "MAGIC_EXT $cell $word $msg"; exit $code }
set cell "?"
if {[catch {
    set cell $::env(CELL)
    set kit [expr {[info exists ::env(KIT)] && $::env(KIT) eq "1"}]
    set kitgds $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    set kitspice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[info exists ::env(GDS)]} { set gds $::env(GDS) } elseif {$kit} { set gds $kitgds } else { set gds build/gds/$cell.gds }
    if {[info exists ::env(OUT)]} { set out $::env(OUT) } else { set out build/ext/$cell }
    if {[info exists ::env(REF)]} { set ref $::env(REF) } elseif {$kit} { set ref $kitspice } else { set ref cdl/$cell.cdl }
    set gds [file normalize $gds]; set out [file normalize $out]; set ref [file normalize $ref]
    foreach f [list $gds $ref] { if {![file readable $f]} { verdict $cell ERROR "cannot read $f" 2 } }
    file mkdir $out

    # port list of CELL in REF (continuation lines '+' allowed)
    set fh [open $ref]; set txt [read $fh]; close $fh
    set txt [regsub -all {\n\+} $txt " "]
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $txt -> plist]} {
        verdict $cell ERROR "no .subckt $cell in $ref" 2
    }
    set ports {}
    foreach p $plist { if {[string first = $p] < 0} { lappend ports $p } }
    # readspice gets a file holding just this .subckt line (the kit netlist holds 437 cells)
    set refone $out/$cell.ref.spice
    set fh [open $refone w]; puts $fh ".subckt $cell $ports\n.ends"; close $fh

    cd $out
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { verdict $cell ERROR "no cell $cell in $gds" 2 }
    load $cell
    readspice $refone
    select top cell
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o $cell.lvs.spice
    ext2spice cthresh 0
    ext2spice -o $cell.pex.spice
    # Magic writes the parasitic capacitors in a different order from run to run (same values), and
    # also the two nodes of one capacitor in either order; ngspice's results move in the 4th digit with
    # the element and node order: write each capacitor's nodes in sorted order, sort the capacitors (by
    # their nodes and value) and renumber, so one layout always gives the same netlist bytes
    # (characterization cache, committed Liberty and datasheets).
    set fh [open $cell.pex.spice]; set lines [split [read -nonewline $fh] "\n"]; close $fh
    set caps {}; set first -1; set rest {}
    foreach ln $lines {
        if {[regexp {^C\d+ (\S+) (\S+) (.*)$} $ln -> a b value]} {
            if {$first < 0} { set first [llength $rest]; lappend rest "" }
            lappend caps "[join [lsort [list $a $b]]] $value"
        } else { lappend rest $ln }
    }
    if {$first >= 0} {
        set sorted {}; set k 0
        foreach body [lsort $caps] { lappend sorted "C$k $body"; incr k }
        set rest [lreplace $rest $first $first {*}$sorted]
    }
    set fh [open $cell.pex.spice w]; puts $fh [join $rest "\n"]; close $fh

    set ndev 0; set ncap 0
    foreach f [list $cell.lvs.spice $cell.pex.spice] {
        set fh [open $f]; set t [read $fh]; close $fh
        set t [regsub -all {\n\+} $t " "]
        if {![regexp -nocase -line "^\\.subckt\\s+\\S+\\s*(.*)$" $t -> got]} { verdict $cell FAIL "no .subckt in $f" 1 }
        if {[string trim $got] ne $ports} { verdict $cell FAIL "ports of $f are '[string trim $got]', REF has '$ports'" 1 }
        if {$f eq "$cell.pex.spice"} {
            set ndev [regexp -all -line {^X} $t]
            set ncap [regexp -all -line {^C} $t]
        }
    }
    if {$ndev == 0} { verdict $cell FAIL "no devices extracted" 1 }
} err]} {
    verdict $cell ERROR [string map {"\n" " "} $err] 2
}
verdict $cell OK "devices=$ndev caps=$ncap ports=[join $ports ,]" 0
