# Pulse family: reconstruction and first measurements (work in progress, issue 3)

Nothing here is a released cell yet: these are the reconstructed schematics and what the first runs showed,
so the next step starts from facts.  The draft inputs are in `docs/pulse-family/` (CDL, spec, and the dpgen
bench); they move to `cells/` and `tests/cases/` only when they pass every check.

## Reconstruction (from Shu et al., Sections II and IV; Wang, Fang and Feng 1994 for the XNOR)

Pulse generator (Fig. 4), 11 transistors:
- MpD/MnD: the delayed-clock inverter, CLK -> CKB, channel length `delay_l` (a spec parameter; the CDL says `l={delay_l}`).
- Mp1 (gate CKB, CLK -> X), Mp2 (gate CLK, CKB -> X): the XOR pass pair.
- Mn1 (gate CLK, CKB -> XN), Mn2 (gate CKB, CLK -> XN): the XNOR pass pair; XN is high while CLK = CKB, i.e. for the
  inverter's delay after each CLK edge.
- Mp4 (gate X, VPWR -> XN): restores XN high when CLK = CKB = 0.  Mn4 of the dual XOR/XNOR cell (XOR to ground when
  both inputs are high) is removed, as the paper does; the XOR node is then only an internal gate drive.
- Mp3/Mn3: the output inverter XN -> PB; MpB/MnB: the added output buffer PB -> P.

Pulse latch (Fig. 5), 10 transistors: Mn1 (gate P) and Mp2 (gate PB) pass D to the storage node X; the lock inverter
XB -> X is Mp3 (gate XB), Mp1 (gate P), Mn2 (gate PB), Mn3 (gate XB) in series, so it is off during the pulse
(P on Mp1, PB on Mn2); Mp4/Mn4 invert X to XB; Mp5/Mn5 drive Q = !XB.  Pulse generator + latch = 21 transistors,
the paper's count.

## What the generator does with them today

- `rebank_dpgen_1` (11 T, delay_l = 0.5 and 1.5 um): places and routes at 11 and 13 sites in under a second; Magic
  full DRC and the KLayout deck report 0 between taps and in the array, LVS matches uniquely (with the CDL's
  `{delay_l}` resolved from the spec by flow/cdl_resolve.py).
- `rebank_plat_1` (10 T): routes at 13 sites after about 2.5 minutes of search; at 9-10 sites the cross-coupled
  X/XB nets and the same-net poly contacts of XB do not route yet.  13 sites is larger than dlxtp_1 (12 sites,
  15.01 um^2), so the router needs more capacity (met1 crossings, poly jumpers) before the area goal can be met.

## First pulse measurements (extracted netlist with C, combined models, 5 fF on P and PB)

- tt 27 C 1.80 V: delay_l = 0.5 um gives no usable pulse (P peaks at 4 mV); 1 um peaks at 0.35 V; 2 um gives a
  435 ps pulse on the rising edge, 4 um 914 ps.  delay_l = 1.5 um passes the tt bench.
- ss 125 C 1.60 V, delay_l = 1.5 um: no pulse at P on the rising edge with the first sizing.  XN only reaches
  Vdd - Vtn through the nMOS pass pair, which the output inverter does not see as high; skewing Mp3/Mn3 to
  0.42/0.84 um brings the rising-edge pulse back (760 ps).  On the falling edge the hvt pull-up of the long-channel
  inverter is so weak at ss that the pulse outlasts the bench window (over 1.5 ns), which would also spoil the
  latch's hold time.  The delayed-clock inverter needs its pfet and nfet sized separately (W and L), and the
  margin (pulse width minus the latch's minimum capture pulse) has to be swept over all corners before sizes are
  fixed.

## A change the reconstruction needs on SKY130 (measured, not yet in a cell)

Edited copies of the extracted dpgen netlist (sizes changed in the netlist, not yet in the layout), same bench:
- The paper's Mp4 (gate X) cannot lift XN on the falling edge at ss 125 C 1.60 V: X only falls to |Vtp| through
  the pMOS pass pair, which leaves the hvt Mp4 nearly off.  Widening Mp4 to 0.84 or 1.26 um did not help.
- Replacing Mp4 by a series pair of pfets gated by CLK and CKB (a full-swing pull-up for CLK = CKB = 0), with the
  delay inverter's pfet at 0.84 um and the output inverter skewed (Mp3 0.42, Mn3 0.84 um), gives a pulse on both
  edges at both default corners with delay_l = 1.5 um: rising/falling pulse 584/692 ps at tt and 1011/1207 ps at ss
  (CLK->P 163/288 ps tt, 298/393 ps ss).  That is two transistors more than the paper's 21; the count and the
  reason belong in the detff datasheet if this change is kept.
- With the same change, delay_l = 0.8 um gives 339/362 ps at tt but loses the falling-edge pulse at ss; 0.5 um
  gives none.  The width has to be set from a sweep of delay_l over all corners against the latch's minimum
  capture pulse, which is the next step.

## The redesigned dpgen through the generator (docs/pulse-family/rebank_dpgen_1.*)

- 13 transistors (Mp4 replaced by the Mp4a/Mp4b stack, Mn3 in two fingers), delay_l = 1.5 um: the generator
  places and routes it at 20 sites (9.2 um): about 5 minutes of negotiation at first (80 rounds per placement),
  42 s once each tree keeps its own clash halo and the set pick is probed every 8 rounds.
  Magic DRC between taps 0, KLayout deck 0, LVS unique match, LEF read by OpenROAD, no kit cell equal.  The bench
  (CLK edges at 1 and 4 ns, 7 ns window) passes at tt and at ss.
- Open: the abutment array of three 9.2 um copies between row-end taps breaks the 15 um tap distance (LU.2/LU.3);
  the array builder must put taps between copies of wide cells, as the placer's tap insertion does.
- Open: 20 sites is far too wide.  The equal-W sharing rule and the two 4-slot long-channel devices cost most of
  it; a folded long-channel inverter and sharing across different W (with the jog drawn to satisfy poly.4 and
  poly.7) are the next generator features.
- With delay_l = 1.0 um it did not route within 19 sites.
- rebank_plat_1 with the counted effort (80 rounds, no time limit) does not route within 15 sites; the 13-site
  result above came from a time-limited run with more rounds.  Router capacity is the open problem.
