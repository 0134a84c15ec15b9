# rebank_dpgen_2

Double-edge pulse generator, drive strength 2 (the clock half of the pulse family's double-edge flip-flop).

## Function

P pulses high, and PB low, once after every CLK edge, rising and falling, for about the delay of a
long-channel inverter (channel length `delay_l` in the spec).  P/PB drive the pulse-gated latches
`rebank_plat_1`/`_2` (rated load: 4 x `rebank_plat_1` + 4 fF of wire on P and on PB, CLK 20-80 % slew 50-200 ps,
CLK phase >= 3 ns).  Not a logic cell (`dont_use`).  The pulse width against the latch's need is the pulse
margin below, on the extracted netlists, over tt/ss/ff/sf/fs x -40/27/125 C x 1.60/1.80/1.95 V.

## Schematic

Reconstructed from Shu et al., "XNOR-based double-edge-triggered flip-flop for two-phase pipelines",
IEEE TCAS-II 2005, Fig. 4 (the figure is not in the text): the capture-pass XNOR of Wang, Fang and Feng
(IEEE JSSC 1994) with Mn4 removed and a single output, fed by CLK and a delayed CLK from an inverter with a long
channel.  The paper names Mp4/Mn4 (the restore pair) and the output stage Mp3/Mn3; the rest are this
reconstruction's names.  Changes for SKY130, each measured (docs/pulse-family-notes.md): Mp4 (gated by the XOR
node X in the paper) becomes the series pair Mp4a/Mp4b gated by CKB and CLK, which removes the XOR pass pair
Mp1/Mp2 and X; the rising-edge stack MnS1/MnS2 is added (the nfet pass pair lifts XN only to Vdd - Vtn); PB is
driven from P (MpC/MnC) so that PB's pulse covers P's.

```text
             VPWR                VPWR          VPWR                   VPWR           VPWR
              |                   |             |                      |              |
             MpD g=CLK 1.0       Mp4a g=CKB    Mp3 g=XN 0.42 L0.30    MpB1,2 g=PBI 2x1.0  MpC1,2 g=P 2x0.64
   CLK --+    | L=delay_l         |  N4         |                      |              |
         +--g-+                  Mp4b g=CLK    +------- PBI ----------+ g            +------ PB
         |    +------ CKB         |             |                      +----- P -----+ g
         +--g-+        |          XN -----g----Mn3 0.65   MnS1 g=CLK   |              |
             MnD 0.42  |          |             |          |  0.65    MnB1,2 2x0.42 MnC1,2 2x0.42
              | L=delay_l         |            VGND        NS          |              |
             VGND      |          |                       MnS2 g=CKB  VGND           VGND
                       |          |                        |  0.65
                       |          |                       VGND
           CKB --[ Mn1 g=CLK 0.42 ]-- XN --[ Mn2 g=CKB 0.42 ]-- CLK     (capture-pass XNOR pair)

  (MnS1 drain on PBI, in parallel with Mn3.)  W in um; L = 0.15 um unless given; delay_l = 0.8 um (spec).
```

## Transistor count

18: the 14 of `rebank_dpgen_1` (whose datasheet compares them with the paper) with the P and PB drivers in two
fingers each (+4) for twice the rated load.

## Notes

After a rising CLK edge CLK = CKB = 1 until CKB falls through the long MnD: MnS1/MnS2 pull PBI low, P rises,
PB falls; when CKB has fallen, Mn1 pulls XN to CKB and Mp3 pulls PBI back up.  After a falling edge
CLK = CKB = 0 until CKB rises through the long MpD: Mp4a/Mp4b pull XN high, Mn3 pulls PBI low; when CKB has
risen, Mn2 pulls XN to CLK = 0.  The CLK pin is large (the delay inverter's gates hang on CLK; it scales with
`delay_l`).  Sweep of `delay_l` on extracted layouts: `make pulse-sweep` (reports/pulse-sweep.md).
