* bad CDL (resolve_no_value): the delay inverter's channel length left to the spec
.subckt rebank_bad A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={delay_l}
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l={delay_l}
.ends
