# PRE_PDN_TCL: lift dont_touch, so that pdngen's global_connect powers the Rebank cells
source [file join [file dirname [info script]] rebank_cells.tcl]
unset_dont_touch [rebank_cells]
rebank_hook pre_pdn
