* rebank_detff_2: double-edge-triggered D flip-flop, drive 2: Q takes D at every CLK edge, rising and falling.
* The pulse generator of rebank_dpgen_1 and the pulse-gated latch of rebank_plat_2 in one cell (Shu et al., IEEE
* TCAS-II 2005, Figs. 4 and 5), device for device: the pulse margin proven for rebank_dpgen_1 driving one
* rebank_plat_2 (flow/pulse.py, light-load conditions) is this cell's.  Hand-written schematic (never derived from
* the layout).  26 transistors (the paper's flip-flop: 21; docs/pulse-family-notes.md says why).
*
* Pulse generator (names as in rebank_dpgen_1.cdl):
*   MpD MnD    delayed-clock inverter CLK -> CKB, channel length delay_l (spec)
*   Mn1 Mn2    capture-pass XNOR pair -> XN (pull XN low whenever CLK != CKB)
*   Mp4a Mp4b  XN restore for CLK = CKB = 0 (series pair gated by CKB at VPWR and CLK at XN)
*   Mp3 Mn3    XN -> PBI inverter (Mp3 long, 0.30 um)
*   MnS1 MnS2  rising-edge detector: PBI low while CLK = CKB = 1
*   MpB MnB    PBI -> P;   MpC MnC   P -> PB
* Latch (names as in rebank_plat_2.cdl with an L suffix):
*   Mn1L Mp2L  input selector D -> X while P = 1 / PB = 0
*   Mp3L Mp1L  lock pull-up (Mp1L gate P);  Mn2L Mn3L  lock pull-down (Mn2L gate PB)
*   Mp4L Mn4L  forward inverter X -> XB
*   Mp5aL Mp5bL Mn5aL Mn5bL  output inverter XB -> Q in two fingers (drive 2)
.subckt rebank_detff_2 CLK D VGND VNB VPB VPWR Q
XMpD CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l={delay_l}
XMnD CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l={delay_l}
XMn1 XN CLK CKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn2 XN CKB CLK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp4a N4 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp4b XN CLK N4 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp3 PBI XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
XMn3 PBI XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMnS1 PBI CLK NS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMnS2 NS CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMpB P PBI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMnB P PBI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpC PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMnC PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn1L X P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp2L X PB D VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp3L L1 XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMp1L X P L1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn2L X PB L2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn3L L2 XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp4L XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMn4L XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp5aL Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp5bL Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMn5aL Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn5bL Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
