* bad input: three inverters in a chain (6 transistors); the spec is what is wrong
.subckt rebank_bad A VGND VNB VPB VPWR Y
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN2 N2 N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN3 Y N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 Y N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
