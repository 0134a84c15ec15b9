* gate fixture (tests/gates.sh, sim_levels/): Y's low at 0.095 and its high at 1 of VPWR, Z at the rails, the inputs
* walked by flow/sim.py at tt (1.80 V); the limit is 10 % of a rail (0.18 V).
* gate: expect pass
*@ INPUTS A B
*@ OUTPUTS Y Z
*@ FUNCTION Y = A
*@ FUNCTION Z = B
*@ STIMULUS walk period=2n slew=50p
X1 A B VGND VGND VPWR VPWR Y Z levels lo=0.095 hi=1
CY Y 0 5f
CZ Z 0 5f
