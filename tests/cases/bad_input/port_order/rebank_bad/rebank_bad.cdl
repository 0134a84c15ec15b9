* bad input: the .subckt line (line 2) puts the output Y first; the declared order is the inputs, VGND VNB VPB VPWR, the outputs
.subckt rebank_bad Y VGND VNB VPB VPWR A
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
