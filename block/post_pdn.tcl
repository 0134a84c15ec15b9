# POST_PDN_TCL: dont_touch again, for placement and its repairs
source [file join [file dirname [info script]] rebank_cells.tcl]
set_dont_touch [rebank_cells]
rebank_hook post_pdn
