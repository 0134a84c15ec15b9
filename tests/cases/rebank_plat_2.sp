* tests/cases/rebank_plat_2.sp -- logic bench for the pulse-gated latch rebank_plat_2.
* Run: python3 flow/sim.py rebank_plat_2 tt ss --netlist <netlist>   (conventions: flow/sim.py)
* P/PB: ideal complementary pulses (50 ps edges) at 1-2 ns, 4-5 ns and a long one at 7-10 ns.
* Checks: a pulse stores D (Q=0 after the first, Q=1 after the second); Q holds while P=0 when D changes
* (3 ns, 6 ns, 10.5 ns); during the long pulse the latch is transparent (Q follows D's rise at 8 ns).
* Load: 10 fF on Q (twice rebank_plat_1's).
*@ INPUTS D P PB
*@ OUTPUTS Q
*@ EXPECT 2.9n Q 0
*@ EXPECT 3.9n Q 0
*@ EXPECT 5.9n Q 1
*@ EXPECT 6.9n Q 1
*@ EXPECT 7.9n Q 0
*@ EXPECT 9.9n Q 1
*@ EXPECT 11.9n Q 1
* ports: D P PB VGND VNB VPB VPWR Q
X1 D P PB VGND VGND VPWR VPWR Q rebank_plat_2
V_P P 0 PWL(0 0 0.958n 0 1.042n {vdd} 1.958n {vdd} 2.042n 0 3.958n 0 4.042n {vdd} 4.958n {vdd} 5.042n 0
+ 6.958n 0 7.042n {vdd} 9.958n {vdd} 10.042n 0)
V_PB PB 0 PWL(0 {vdd} 0.958n {vdd} 1.042n 0 1.958n 0 2.042n {vdd} 3.958n {vdd} 4.042n 0 4.958n 0 5.042n {vdd}
+ 6.958n {vdd} 7.042n 0 9.958n 0 10.042n {vdd})
V_D D 0 PWL(0 0 2.958n 0 3.042n {vdd} 5.958n {vdd} 6.042n 0 7.958n 0 8.042n {vdd} 10.458n {vdd} 10.542n 0)
CLQ Q 0 10f
.meas tran tp_p_q_rise TRIG v(P) VAL={vdd/2} RISE=1 TD=3.9n TARG v(Q) VAL={vdd/2} RISE=1 TD=3.9n
.meas tran tp_p_q_fall TRIG v(P) VAL={vdd/2} RISE=1 TD=6.9n TARG v(Q) VAL={vdd/2} FALL=1 TD=6.9n
.meas tran tp_d_q_rise TRIG v(D) VAL={vdd/2} RISE=1 TD=7.9n TARG v(Q) VAL={vdd/2} RISE=1 TD=7.9n
