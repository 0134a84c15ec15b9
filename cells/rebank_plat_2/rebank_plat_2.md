# rebank_plat_2

Pulse-gated transparent latch, drive strength 2 (the latch half of the pulse family's double-edge flip-flop).

## Function

Q follows D while the pulse is on (P = 1, PB = 0) and holds while it is off (P = 0, PB = 1).  P and PB must be
complementary, as `rebank_dpgen_1`/`_2` drive them; any other P/PB pair is outside the cell's use.  One pulse
after each clock edge makes a double-edge-triggered flip-flop of a `rebank_dpgen` and any number of these
latches.  The lock inverter (Mp3-Mp1 / Mn2-Mn3) is switched off during the pulse, so a capture never has to
overpower it.

## Schematic

Reconstructed from Shu et al., "XNOR-based double-edge-triggered flip-flop for two-phase pipelines",
IEEE TCAS-II 2005, Fig. 5 (the figure is not in the text; Section II describes it): an input selector and a
latching inverter pair whose lock inverter is gated by the complementary pulses, P on Mp1 and PB on Mn2, as
the paper says (its text names only these two devices of the latch; the figure with the other names is
missing, so Mn1/Mp2 (selector), Mp3/Mn3 (the lock inverter's other halves), Mp4/Mn4 and Mp5/Mn5 are this
reconstruction's names, as in docs/pulse-family-notes.md, which also gives the sizes and their reasons).

```text
                   VPWR                               VPWR           VPWR
                    |                                  |              |
                   Mp3 g=XB  pfet 0.42                Mp4 g=X  1.00   Mp5a,b g=XB 2x1.00
                    |  L1                              |              |
                   Mp1 g=P   pfet 0.42                 +---- XB ------+ g
                    |                                  |              +------- Q
  D --+--[ Mn1 g=P  nfet 0.42 ]--+                     |              |
      |                          +------ X -------g----+             Mn5a,b g=XB 2x0.65
      +--[ Mp2 g=PB pfet 1.00 ]--+      |              |              |
                                        |             Mn4 g=X  0.65   VGND
                   Mn2 g=PB  nfet 0.42 -+              |
                    |  L2                             VGND
                   Mn3 g=XB  nfet 0.42
                    |
                   VGND

  Mn1/Mp2: input selector (transmission gate, on while P = 1 / PB = 0)
  Mp3-Mp1, Mn2-Mn3: lock inverter XB -> X, off during the pulse (Mp1 gate P, Mn2 gate PB)
  Mp4/Mn4: forward inverter X -> XB;  Mp5a/b, Mn5a/b: output inverter XB -> Q in two fingers.  L = 0.15 um everywhere.
```

## Transistor count

The latch of `rebank_plat_1` (the paper's Fig. 5) with the output inverter in two
fingers for twice the drive; P and PB load it exactly as `rebank_plat_1`.

## Notes

Capture needs a minimum pulse (the pulse margin below, measured by flow/pulse.py with `rebank_dpgen_1` on the
extracted netlists).
