* rebank_plat_2: pulse-gated transparent latch, drive 2 (Shu et al., IEEE TCAS-II 2005, Fig. 5): an input
* selector and a latching inverter pair whose lock inverter is gated by the complementary pulses (P on Mp1,
* PB on Mn2), so that a capture never has to overpower it.  Q follows D while P = 1 (PB = 0), holds while
* P = 0 (PB = 1).  Hand-written schematic (never derived from the layout).  12 transistors.
*
*   Mn1 Mp2    input selector: D -> X while the pulse is on (Mn1 gate P, Mp2 gate PB).  Mp2 is 1.0 um: at
*              ss -40 C 1.60 V the capture of a 1 waits for this hvt pass device (0.42 um: 19 % longer)
*   Mp3 Mp1    lock inverter XB -> X, pull-up: Mp3 gate XB at VPWR, Mp1 gate P at X (off during the pulse)
*   Mn2 Mn3    lock inverter XB -> X, pull-down: Mn2 gate PB at X (off during the pulse), Mn3 gate XB at VGND
*   Mp4 Mn4    forward inverter X -> XB
*   Mp5a Mp5b Mn5a Mn5b   output inverter XB -> Q in two fingers (drive 2)
.subckt rebank_plat_2 D P PB VGND VNB VPB VPWR Q
XMn1 X P D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp2 X PB D VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp3 L1 XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMp1 X P L1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMn2 X PB L2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMn3 L2 XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp4 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMn4 XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMp5a Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMp5b Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMn5a Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMn5b Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
