* bad input: a composite cell of two inverters in series (rebank_inv_1 twice, suffixes A and B)
.subckt rebank_bad A VGND VNB VPB VPWR Y
XMN1A M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1A M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1B Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1B Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
