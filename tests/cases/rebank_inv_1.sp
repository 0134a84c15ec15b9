* tests/cases/rebank_inv_1.sp -- bench for Rebank inverter rebank_inv_1.
* Run: python3 flow/sim.py rebank_inv_1 tt ss     (deck conventions: see flow/sim.py)
* Same stimulus and load in all four inverter benches (rebank_inv_1/2, sky130_fd_sc_hd__inv_1/2):
* A driven 0->1->0 by an ideal PWL source, 50 ps 20-80% slew, 2 ns per step; 5 fF on Y.
*@ INPUTS A
*@ OUTPUTS Y
*@ FUNCTION Y = !A
*@ STIMULUS walk period=2n slew=50p
* ports: A VGND VNB VPB VPWR Y
X1 A VGND VGND VPWR VPWR Y rebank_inv_1
CL Y 0 5f
