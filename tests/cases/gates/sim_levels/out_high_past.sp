* gate fixture (tests/gates.sh, sim_levels/): Y's low at 0 and its high at 0.895 of VPWR, Z at the rails, the inputs
* walked by flow/sim.py at tt (1.80 V); the limit is 10 % of a rail (0.18 V).
* gate: expect fail on Y
*@ INPUTS A B
*@ OUTPUTS Y Z
*@ FUNCTION Y = A
*@ FUNCTION Z = B
*@ STIMULUS walk period=2n slew=50p
X1 A B VGND VGND VPWR VPWR Y Z levels lo=0 hi=0.895
CY Y 0 5f
CZ Z 0 5f
