* tests/cases/rebank_dpgen_1.sp -- bench for the double-edge pulse generator rebank_dpgen_1.
* CLK rises at 1 ns and falls at 4 ns (50 ps 20-80%); P must pulse high once after each edge and
* rest low (PB the complement).  Load: 5 fF on P and on PB.  A pulse that never crosses vdd/2 leaves a
* .meas without a value, which the runner counts as a failure.
*@ INPUTS CLK
*@ OUTPUTS P PB
*@ EXPECT 0.95n P 0
*@ EXPECT 0.95n PB 1
*@ EXPECT 3.90n P 0
*@ EXPECT 3.90n PB 1
*@ EXPECT 6.90n P 0
*@ EXPECT 6.90n PB 1
* ports: CLK P PB VGND VNB VPB VPWR
X1 CLK P PB VGND VGND VPWR VPWR rebank_dpgen_1
V_CLK CLK 0 PWL(0 0 1n 0 1.0833n {vdd} 4n {vdd} 4.0833n 0 7n 0)
CLP P 0 5f
CLPB PB 0 5f
.meas tran pw_rise TRIG v(P) VAL={vdd/2} RISE=1 TARG v(P) VAL={vdd/2} FALL=1
.meas tran pw_fall TRIG v(P) VAL={vdd/2} RISE=2 TARG v(P) VAL={vdd/2} FALL=2
.meas tran tp_CLK_P_rise TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(P) VAL={vdd/2} RISE=1
.meas tran tp_CLK_P_fall TRIG v(CLK) VAL={vdd/2} FALL=1 TARG v(P) VAL={vdd/2} RISE=2
.tran 1p 7n
