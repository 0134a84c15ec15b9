* rebank_plat_1: pulse-gated transparent latch (reconstruction of Shu et al., Fig. 5).
* Q follows D while P = 1 (PB = 0) and holds while P = 0.  Hand-written schematic.
*   Mn1 Mp2          input selector: D -> X while the pulse is on
*   Mp3 Mp1 Mn2 Mn3  lock inverter XB -> X, gated off by the pulse (P on Mp1, PB on Mn2)
*   Mp4 Mn4          forward inverter X -> XB
*   Mp5 Mn5          output inverter XB -> Q
.subckt rebank_plat_1 D P PB Q VGND VNB VPB VPWR
XMn1 X P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp2 X PB D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMp3 L1 XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMp1 X P L1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn2 X PB L2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn3 L2 XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp4 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn4 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp5 Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMn5 Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
