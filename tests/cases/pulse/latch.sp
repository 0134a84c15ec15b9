* tests/cases/pulse/latch.sp -- one capture harness of the pulse-margin deck (flow/pulse.py).
* Two copies of the latch <plat> see the same complementary pulse pair: copy 0 must capture a 0 over a
* stored 1, copy 1 a 1 over a stored 0.  flow/pulse.py writes this block once per harness <h> (one per
* generator condition and CLK edge) and sets the DC sources of the block from the generator it models:
*   VW<h>   P's 50 % width (what the bisection varies)
*   VRPU<h> VRPD<h>  P's rising / falling 0-100 % ramp      (20-80 % slews of the real P / 0.6)
*   VRBD<h> VRBU<h>  PB's falling / rising 0-100 % ramp     (20-80 % slews of the real PB / 0.6)
*   VKS<h> VKE<h>    how much PB's edge leads P's at the start / end of the pulse (may be negative)
* Sequence (times in s): a wide write pulse at <ti>..<ti>+<wi> stores !v with D = !v; D changes to v at <td>
* (through the drive-1 inverter pulse_ddrv); the test pulse's P rises at <tp>; Q is sampled late enough for
* the latch to settle.
VW${h} W${h} 0 100p
VRPU${h} RPU${h} 0 50p
VRPD${h} RPD${h} 0 50p
VRBD${h} RBD${h} 0 50p
VRBU${h} RBU${h} 0 50p
VKS${h} KS${h} 0 0
VKE${h} KE${h} 0 0
BP${h} HP${h} 0 V = v(VPWR)*max(pulse_sh(time, ${ti}, ${ti}+${wi}, 50p, 50p), pulse_sh(time, ${tp}, ${tp}+v(W${h}), v(RPU${h}), v(RPD${h})))
BPB${h} HPB${h} 0 V = v(VPWR)*(1-max(pulse_sh(time, ${ti}, ${ti}+${wi}, 50p, 50p), pulse_sh(time, ${tp}-v(KS${h}), ${tp}+v(W${h})-v(KE${h}), v(RBD${h}), v(RBU${h}))))
* driver inputs (= !D): copy 0: D 1 -> 0, copy 1: D 0 -> 1, both at td
BDI0${h} HDI0${h} 0 V = v(VPWR)*pulse_sh(time, ${td}, 1, 50p, 50p)
BDI1${h} HDI1${h} 0 V = v(VPWR)*(1-pulse_sh(time, ${td}, 1, 50p, 50p))
XDD0${h} HDI0${h} HD0${h} VGND VPWR pulse_ddrv
XDD1${h} HDI1${h} HD1${h} VGND VPWR pulse_ddrv
@X XL0${h} ${plat} D=HD0${h} P=HP${h} PB=HPB${h} Q=HQ0${h} VGND=VGND VNB=VGND VPB=VPWR VPWR=VPWR
@X XL1${h} ${plat} D=HD1${h} P=HP${h} PB=HPB${h} Q=HQ1${h} VGND=VGND VNB=VGND VPB=VPWR VPWR=VPWR
CQ0${h} HQ0${h} VGND 2f
CQ1${h} HQ1${h} VGND 2f
