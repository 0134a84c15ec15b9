# PRE_FLOORPLAN_TCL (docs/using-rebank.md section 3): keep the Rebank cells as they are from floorplan on
source [file join [file dirname [info script]] rebank_cells.tcl]
set_dont_touch [rebank_cells]
rebank_hook pre_floorplan
