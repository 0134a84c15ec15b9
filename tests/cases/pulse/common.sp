* tests/cases/pulse/common.sp -- shared fixture of the pulse-margin decks written by flow/pulse.py.
* Included once per deck, after the models and the netlists under test.
*
* pulse_sh(t, a, b, ra, rb): a unit trapezoid that crosses 0.5 rising at t=a (0-100 % ramp ra) and falling
* at t=b (ramp rb).  When b-a is shorter than the ramps it becomes a triangle that still crosses 0.5 at a
* and b, so a pulse's 50 % width is exactly b-a whatever its ramps (a runt pulse stays a runt pulse).
.func pulse_sh(t, a, b, ra, rb) {max(0, min(1, min((t-a)/ra+0.5, (b-t)/rb+0.5)))}
*
* pulse_ddrv: the driver of the latch's D pin during the capture test (D goes straight to the selector's
* diffusion, so the latch's capture depends on what drives D).  An inverter of drive 1 (rebank_inv_1's
* sizes: nfet 0.65, pfet 1.0 um).
.subckt pulse_ddrv A Y VGND VPWR
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
