# PRE_CTS_TCL: lift dont_touch, so that CTS can rewire the clock sinks
source [file join [file dirname [info script]] rebank_cells.tcl]
unset_dont_touch [rebank_cells]
rebank_hook pre_cts
