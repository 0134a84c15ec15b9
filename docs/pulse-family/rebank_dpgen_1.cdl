* rebank_dpgen_1: double-edge pulse generator (reconstruction of Shu et al., Fig. 4, adapted to SKY130).
* P pulses high for about the delay of the long-channel inverter after every CLK edge; PB is its
* complement.  Hand-written schematic (never derived from the layout).
*   MpD MnD    delayed-clock inverter, L = delay_l (spec): CKB = !CLK, late
*   Mp1 Mp2    XOR pass pair   -> X  (X = CLK xor CKB)
*   Mn1 Mn2    XNOR pass pair  -> XN (XN = CLK xnor CKB; only Vdd - Vtn when both are high)
*   Mp4a Mp4b  pull XN fully high when CLK = CKB = 0.  The paper's single Mp4 (gate X) cannot do this
*              at ss 125 C 1.60 V, where X only falls to |Vtp| (docs/pulse-family-notes.md);
*              Mn4 of the dual XOR/XNOR cell is removed, as in the paper.
*   Mp3 Mn3a/b output inverter XN -> PB (Mn3 in two fingers), skewed low so XN at Vdd - Vtn reads high
*   MpB MnB    output buffer PB -> P
.subckt rebank_dpgen_1 CLK P PB VGND VNB VPB VPWR
XMpD CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l={delay_l}
XMnD CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={delay_l}
XMp1 X CKB CLK VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMp2 X CLK CKB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn1 XN CLK CKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn2 XN CKB CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp4a N4 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMp4b XN CKB N4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMp3 PB XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn3a PB XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn3b PB XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpB P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMnB P PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
