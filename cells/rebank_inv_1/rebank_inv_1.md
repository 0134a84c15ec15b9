# rebank_inv_1

Inverter, drive strength 1.

## Function

Y = !A.  A static CMOS inverter: one nfet pulls Y to VGND while A is high, one hvt pfet pulls Y to VPWR
while A is low.  Drop-in for `sky130_fd_sc_hd__inv_1` (same pins, same row height).

## Schematic

```text
              VPWR
               |
           +---+ MP1  pfet_01v8_hvt  W 1.00  L 0.15  (body VPB)
  A ---+--o|
       |   +---+
       |       |
       |       +------------ Y
       |       |
       |   +---+
       +---|     MN1  nfet_01v8      W 0.65  L 0.15  (body VNB)
           +---+
               |
              VGND
```

## Transistor count

The same two devices and sizes as the kit's inv_1; only the layout differs.
