* tests/cases/sky130_fd_sc_hd__dfxtp_1.sp -- CLK->Q reference for the pulse family: the kit's dfxtp_1
* (rising-edge flip-flop), extracted from the kit GDS (flow/checks.mk ext.ok), same stimulus style and 5 fF
* load as tests/cases/rebank_detff_1.sp.  CLK rises at 1, 6, 11 ns and falls at 3.5, 8.5, 13.5 ns (50 ps
* 20-80 %); D changes at 2.8, 7.8 and 12.8 ns.  Q takes D on rising edges only (0, 1, 0) and must ignore
* the falling edges and D's changes between edges.
*@ INPUTS CLK D
*@ OUTPUTS Q
*@ EXPECT 2.7n Q 0
*@ EXPECT 5.95n Q 0
*@ EXPECT 7.7n Q 1
*@ EXPECT 10.95n Q 1
*@ EXPECT 12.7n Q 0
*@ EXPECT 15.2n Q 0
* ports: CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1
V_CLK CLK 0 PWL(0 0 0.958n 0 1.042n {vdd} 3.458n {vdd} 3.542n 0 5.958n 0 6.042n {vdd} 8.458n {vdd} 8.542n 0
+ 10.958n 0 11.042n {vdd} 13.458n {vdd} 13.542n 0)
V_D D 0 PWL(0 0 2.758n 0 2.842n {vdd} 7.758n {vdd} 7.842n 0)
CLQ Q 0 5f
.meas tran tp_clk_q_rise_rise TRIG v(CLK) VAL={vdd/2} RISE=1 TD=5.9n TARG v(Q) VAL={vdd/2} RISE=1 TD=5.9n
.meas tran tp_clk_q_rise_fall TRIG v(CLK) VAL={vdd/2} RISE=1 TD=10.9n TARG v(Q) VAL={vdd/2} FALL=1 TD=10.9n
.meas tran q_clk INTEG i(V_CLK) FROM=0.5n TO=3.0n
