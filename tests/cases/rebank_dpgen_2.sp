* tests/cases/rebank_dpgen_2.sp -- logic bench for the double-edge pulse generator rebank_dpgen_2.
* Run: python3 flow/sim.py rebank_dpgen_2 tt ss --netlist <netlist>   (conventions: flow/sim.py)
* CLK rises at 1 ns and falls at 4 ns (50 ps 20-80 %); P must pulse high once after each edge and be back
* at rest (P low, PB high) before the next edge; PB is its complement.
* Load: the rated load as lumped capacitors: 4 x rebank_plat_1 (P pin 1.4 fF, PB pin 1.7 fF each, measured
* with the schematic estimate of flow/pulse.py) + 4 fF wire = 9.6 fF on P, 10.8 fF on PB.
* The two pulses are measured with the same start (td=0.9n), as the first and the second pulse on P:
* a missing pulse after either edge leaves pw_fall without a value (a failure), and a pulse that does
* not end before the next edge fails the EXPECT samples.  The samples at 1.45 ns and 4.5 ns require the pulse
* itself (P high, PB low) after each edge, as in rebank_dpgen_1.sp (a model or layout without the pulse fails).
* The pulse widths themselves are judged against
* the latch by flow/pulse.py, not here.
*@ INPUTS CLK
*@ OUTPUTS P PB
*@ EXPECT 0.95n P 0
*@ EXPECT 0.95n PB 1
*@ EXPECT 1.45n P 1
*@ EXPECT 1.45n PB 0
*@ EXPECT 4.5n P 1
*@ EXPECT 3.95n P 0
*@ EXPECT 3.95n PB 1
*@ EXPECT 6.95n P 0
*@ EXPECT 6.95n PB 1
* ports: CLK VGND VNB VPB VPWR P PB
X1 CLK VGND VGND VPWR VPWR P PB rebank_dpgen_2
V_CLK CLK 0 PWL(0 0 0.958n 0 1.042n {vdd} 3.958n {vdd} 4.042n 0 7n 0)
CLP P 0 9.6f
CLPB PB 0 10.8f
.meas tran pw_rise TRIG v(P) VAL={vdd/2} RISE=1 TD=0.9n TARG v(P) VAL={vdd/2} FALL=1 TD=0.9n
.meas tran pw_fall TRIG v(P) VAL={vdd/2} RISE=2 TD=0.9n TARG v(P) VAL={vdd/2} FALL=2 TD=0.9n
.meas tran pbw_rise TRIG v(PB) VAL={vdd/2} FALL=1 TD=0.9n TARG v(PB) VAL={vdd/2} RISE=1 TD=0.9n
.meas tran pbw_fall TRIG v(PB) VAL={vdd/2} FALL=2 TD=0.9n TARG v(PB) VAL={vdd/2} RISE=2 TD=0.9n
.meas tran tp_clk_p_rise TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(P) VAL={vdd/2} RISE=1 TD=0.9n
.meas tran tp_clk_p_fall TRIG v(CLK) VAL={vdd/2} FALL=1 TARG v(P) VAL={vdd/2} RISE=2 TD=0.9n
.meas tran q_clk INTEG i(V_CLK) FROM=0.5n TO=3.5n
