* tests/cases/rebank_detff_2.sp -- logic bench for the double-edge-triggered D flip-flop rebank_detff_2.
* Run: python3 flow/sim.py rebank_detff_2 tt ss --netlist <netlist>   (conventions: flow/sim.py)
* CLK edges (50 ps 20-80 %) every 2.5 ns: rises at 1, 6, 11 ns, falls at 3.5, 8.5, 13.5 ns.  D changes
* 1.8 ns after an edge and 0.7 ns before the next one.  Q must take D at every edge of either kind
* (0, 1, 0, 0, 1, 0) and must not move when D changes between edges.  The four CLK->Q arcs
* (CLK rise/fall x Q rise/fall) are measured; same stimulus style and twice rebank_detff_1's load (10 fF); the kit comparison
* bench tests/cases/sky130_fd_sc_hd__dfxtp_1.sp.
*@ INPUTS CLK D
*@ OUTPUTS Q
*@ EXPECT 2.7n Q 0
*@ EXPECT 3.45n Q 0
*@ EXPECT 5.2n Q 1
*@ EXPECT 5.95n Q 1
*@ EXPECT 7.7n Q 0
*@ EXPECT 10.2n Q 0
*@ EXPECT 10.95n Q 0
*@ EXPECT 12.7n Q 1
*@ EXPECT 13.45n Q 1
*@ EXPECT 15.2n Q 0
* ports: CLK D VGND VNB VPB VPWR Q
X1 CLK D VGND VGND VPWR VPWR Q rebank_detff_2
V_CLK CLK 0 PWL(0 0 0.958n 0 1.042n {vdd} 3.458n {vdd} 3.542n 0 5.958n 0 6.042n {vdd} 8.458n {vdd} 8.542n 0
+ 10.958n 0 11.042n {vdd} 13.458n {vdd} 13.542n 0)
V_D D 0 PWL(0 0 2.758n 0 2.842n {vdd} 5.258n {vdd} 5.342n 0 10.258n 0 10.342n {vdd} 12.758n {vdd} 12.842n 0)
CLQ Q 0 10f
.meas tran tp_clk_q_fall_rise TRIG v(CLK) VAL={vdd/2} FALL=1 TD=3.4n TARG v(Q) VAL={vdd/2} RISE=1 TD=3.4n
.meas tran tp_clk_q_rise_fall TRIG v(CLK) VAL={vdd/2} RISE=1 TD=5.9n TARG v(Q) VAL={vdd/2} FALL=1 TD=5.9n
.meas tran tp_clk_q_rise_rise TRIG v(CLK) VAL={vdd/2} RISE=1 TD=10.9n TARG v(Q) VAL={vdd/2} RISE=1 TD=10.9n
.meas tran tp_clk_q_fall_fall TRIG v(CLK) VAL={vdd/2} FALL=1 TD=13.4n TARG v(Q) VAL={vdd/2} FALL=1 TD=13.4n
.meas tran q_clk INTEG i(V_CLK) FROM=0.5n TO=3.0n
