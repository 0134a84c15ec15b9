* standin_plat: a pulse latch stand-in with the pin set of rebank_plat_1 (D P PB Q): kit dlxtp_1 enabled
* by P, and PB loading a kit inv_1 input (PB is driven as !P in every run).  Test input only.
.subckt standin_plat D P PB Q VGND VNB VPB VPWR
Xl D P VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1
Xi PB VGND VNB VPB VPWR nc sky130_fd_sc_hd__inv_1
.ends
