* tests/cases/pulse/dpgen.sp -- one pulse-generator condition of the pulse-margin deck (flow/pulse.py).
* flow/pulse.py writes this block once per condition <c> (load x CLK slew) with:
*   <dpgen> <plat>    the subcircuits under test (the netlists given to flow/pulse.py)
*   <ramp>             CLK 0-100 % ramp in s (= 20-80 % slew / 0.6)
*   <t1> <t2>         CLK rising / falling edge (50 % crossing), s
*   <cwire>            wire capacitance on P and on PB, F
*   <loads>            the load latches: <nlat> instances of <plat> with D tied low, their P/PB on the pulses
* `@X name cell PIN=net ...` lines are instances by port name; flow/pulse.py turns them into positional
* instances in the order of the cell's .subckt line (so any port order in the netlist works).
*
* CLK: low, rises at t1, falls at t2; an ideal source (its ramp is the condition's CLK slew).
BCLK${c} CLK${c} 0 V = v(VPWR)*pulse_sh(time, ${t1}, ${t2}, ${ramp}, ${ramp})
@X XDUT${c} ${dpgen} CLK=CLK${c} P=P${c} PB=PB${c} VGND=VGND VNB=VGND VPB=VPWR VPWR=VPWR
CWP${c} P${c} VGND ${cwire}
CWPB${c} PB${c} VGND ${cwire}
${loads}
