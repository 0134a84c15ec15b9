* gate fixture (tests/gates.sh, sim_levels/): a hand-written stimulus holds input A at 0.171 V (9.5 % of 1.80 V) at
* the EXPECT times, B at the rails; the limit is 10 % of a rail (0.18 V).  Run by flow/sim.py at tt.
* gate: expect pass
*@ INPUTS A B
*@ OUTPUTS Y Z
*@ EXPECT 1.5n Y 0
*@ EXPECT 1.5n Z 0
*@ EXPECT 3.5n Y 0
*@ EXPECT 3.5n Z 1
X1 A B VGND VGND VPWR VPWR Y Z levels
V_A A 0 0.171
V_B B 0 PWL(0 0 2n 0 2.05n {vdd})
CY Y 0 5f
CZ Z 0 5f
