* rebank_dpgen_2: double-edge pulse generator, drive 2 (twice rebank_dpgen_1's rated load).  P pulses high (PB low) once after every CLK edge,
* for about the delay of the long-channel inverter.  After Shu et al. (IEEE TCAS-II 2005, Fig. 4: capture-pass
* XNOR of Wang/Fang/Feng 1994 with Mn4 removed and a single output, fed by CLK and a delayed CLK), rebuilt for
* SKY130; docs/pulse-family-notes.md gives the reasons for every change and the measurements.
* Hand-written schematic (never derived from the layout).  18 transistors.
* Rated load (spec): 4 x rebank_plat_1 + 4 fF of wire on P and on PB, CLK 20-80 % slew up to clk_slew_ps.
*
*   MpD MnD    delayed-clock inverter CLK -> CKB, channel length delay_l (spec): CKB lags !CLK by about the
*              pulse width (MnD sets the pulse after a rising CLK edge, MpD after a falling one)
*   Mn1 Mn2    the capture-pass XNOR pair: Mn1 (gate CLK) passes CKB, Mn2 (gate CKB) passes CLK to XN.  They
*              pull XN low whenever CLK != CKB; with CLK = CKB = 1 they only lift XN to about Vdd - Vtn
*   Mp4a Mp4b  the paper's XNOR restore Mp4 (XN high when CLK = CKB = 0) as a series pair gated by CKB (at VPWR)
*              and CLK (at XN): full-swing XN after a falling CLK edge.  A single Mp4 gated by the XOR node X
*              cannot do it at ss 125 C 1.60 V (X only falls to |Vtp|); with it the XOR pass pair Mp1/Mp2 and
*              the node X are gone (X would drive nothing)
*   Mp3 Mn3    XN -> PBI inverter (the paper's Mp3/Mn3); Mp3 is long (0.30 um) so that the weak XN high after a
*              rising edge does not fight the pull-down of PBI
*   MnS1 MnS2  rising-edge detector, in parallel with Mn3: pulls PBI low while CLK = CKB = 1 with full gate
*              drive (gates CLK at PBI, CKB at VGND)
*   MpB1 MpB2 MnB1 MnB2   P driver PBI -> P, two fingers each
*   MpC1 MpC2 MnC1 MnC2   PB driver P -> PB, two fingers each (PB follows P, so PB's low pulse covers P's high pulse)
.subckt rebank_dpgen_2 CLK VGND VNB VPB VPWR P PB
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
XMpB1 P PBI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMpB2 P PBI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMnB1 P PBI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnB2 P PBI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMpC1 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMpC2 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMnC1 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnC2 PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
