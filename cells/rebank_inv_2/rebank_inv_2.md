# rebank_inv_2

Inverter, drive strength 2.

## Function

Y = !A.  A static CMOS inverter at twice the drive of rebank_inv_1: each device is two parallel
fingers of the inv_1 sizes.  Drop-in for `sky130_fd_sc_hd__inv_2`.

## Schematic

```text
              VPWR
               |
           +---+ MP1 || MP2  pfet_01v8_hvt  W 1.00  L 0.15 each, in parallel  (body VPB)
  A ---+--o|
       |   +---+
       |       |
       |       +------------ Y
       |       |
       |   +---+
       +---|     MN1 || MN2  nfet_01v8      W 0.65  L 0.15 each, in parallel  (body VNB)
           +---+
               |
              VGND
```

## Transistor count

Two fingers per device, as in the kit's inv_2: 2 nfet + 2 pfet, the same sizes as the kit.
