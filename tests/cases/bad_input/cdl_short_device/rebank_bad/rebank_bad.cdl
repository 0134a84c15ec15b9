* bad input: a device line with too few fields (no body, no model)
.subckt rebank_bad A VGND VNB VPB VPWR Y
XMN1 Y A VGND
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
