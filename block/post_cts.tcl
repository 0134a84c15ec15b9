# POST_CTS_TCL: power what CTS added or copied (clock buffers, copied inverters), then dont_touch again
source [file join [file dirname [info script]] rebank_cells.tcl]
global_connect
set_dont_touch [rebank_cells]
rebank_hook post_cts 1
