# rebank_detff_2

Double-edge-triggered D flip-flop, drive strength 2: the pulse generator and the pulse-gated latch in one cell.

## Function

Q takes D at every CLK edge, rising and falling (one data bit per clock edge: the data rate of a single-edge
flop at twice the clock rate).  Each edge makes an internal pulse (P high, PB low) during which the latch is
transparent; setup and hold are measured against both edges.  `dont_use`: synthesis must not map plain flops
onto it.

## Schematic

Reconstructed from Shu et al., "XNOR-based double-edge-triggered flip-flop for two-phase pipelines",
IEEE TCAS-II 2005, Figs. 4 and 5 (not in the text): the generator of `rebank_dpgen_1` (same devices, sizes and
nets) driving the latch of `rebank_plat_2` (devices with an `L` suffix; its output inverter in two fingers).  P on Mp1L and PB on Mn2L, as the paper
gates its lock inverter; reasons for every change: docs/pulse-family-notes.md.

```text
  generator (rebank_dpgen_1):                          latch (rebank_plat_2):
  CLK -> MpD/MnD (L = delay_l) -> CKB                  D --[Mn1L g=P | Mp2L g=PB]-- X
  Mn1 (g CLK: CKB-XN), Mn2 (g CKB: CLK-XN)             VPWR-Mp3L(g XB)-Mp1L(g P)-X-Mn2L(g PB)-Mn3L(g XB)-VGND
  VPWR-Mp4a(g CKB)-Mp4b(g CLK)-XN                      X -> Mp4L/Mn4L -> XB -> Mp5aL,Mp5bL/Mn5aL,Mn5bL -> Q
  XN -> Mp3 (L 0.30)/Mn3 -> PBI                        
  PBI-MnS1(g CLK)-MnS2(g CKB)-VGND                     
  PBI -> MpB/MnB -> P -> MpC/MnC -> PB  ------------>  P, PB
```

## Transistor count

26 against the paper's 21 (Table I).  Generator 14: the XOR pass pair Mp1/Mp2 and the node X removed (-2: the
paper's Mp4 gated by X cannot restore XN at ss 125 C 1.60 V, X only falls to |Vtp|), Mp4 as a series pair
gated by CKB and CLK (+1, full-swing XN after a falling edge without X), the rising-edge stack MnS1/MnS2 (+2: the
nfet pass pair lifts XN only to Vdd - Vtn, and no rising-edge pulse reached P at ss -40 C 1.60 V without it),
PB driven from P (+2: with PB from the XNOR inverter PB rose before P fell and the latch needed a pulse 1.8x as
wide); latch 12 (the paper's 10, plus the second finger of the drive-2 output inverter).  Net +5.

## Notes

Layout: a composite cell (`compose` in its spec, crates/rebank/src/compose.rs): `rebank_plat_2` (11 sites, mirrored so that its P and PB face the seam) and `rebank_dpgen_1` (14 sites) side by side, each
as its own build draws it, with P, PB and every net near the seam routed anew.  25 sites (31.28 um2): the issue's area
goal (below the kit's dfxtp_1, 16 sites, 20.02 um2) is **not met**: the generator's placement model takes at
least 17 sites for this netlist's nfet row alone (docs/pulse-family-notes.md).  The datasheet's pulse margin is the
generator + latch pair measured on the parts' extractions with one latch on P/PB (light load, as inside this
cell); the seam's P/PB wiring is in this cell's extraction (CLK->Q, Liberty) but not in that margin run.
