* gate fixture (tests/gates.sh, sim_levels/): a stand-in cell whose output levels are set exactly, by a behavioural
* source: Y = A with Y low at lo x VPWR and high at hi x VPWR; Z = B at the rails.  No transistors.
.subckt levels A B VGND VNB VPB VPWR Y Z lo=0 hi=1
BY Y VGND V = V(VPWR,VGND) * ({lo} + ({hi} - {lo}) * u(V(A,VGND) - 0.5 * V(VPWR,VGND)))
BZ Z VGND V = V(VPWR,VGND) * u(V(B,VGND) - 0.5 * V(VPWR,VGND))
RY Y VGND 1e9
RZ Z VGND 1e9
.ends
