# Rebank inverters next to the kit's inv_1 and inv_2

Written by `make reports` (`flow/report_inv.py`) from the sign-off simulations of the 4 cells at tt and ss; do not edit.  `make test` writes it again in every run (stage reports) and fails while the committed copy differs.

- Model set: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (the **combined** set), ngspice, `.spiceinit` from `libs.tech/combined/spinit`.
- Corners: `tt` = section tt, 27 C, 1.8 V; `ss` = section ss, 125 C, 1.6 V.
- Netlists: Magic extraction with parasitic capacitance (`build/ext/<cell>/<cell>.pex.spice`), ours from our GDS, the kit's from the kit GDS in `$PDK_ROOT`, by the same script (`flow/magic_ext.tcl`).
- Bench: `tests/cases/<cell>.sp`, the same for all four cells: A driven 0->1->0 with 50 ps (20-80 %) slew, 2 ns steps, 5 fF on Y, VNB = VGND, VPB = VPWR (`flow/sim.py`). Delays at 50 %, slews 20-80 %, Cin = |charge from the A source| / vdd averaged over both edges (includes the Miller charge).
- Ratios are ours / kit: below 1.00 means smaller or faster than the kit.

## Layout

| cell | sites | width (um) | area (um2) | transistors | area ratio |
|---|---|---|---|---|---|
| rebank_inv_1 | 3 | 1.380 | 3.7536 | 2 | 1.00 |
| sky130_fd_sc_hd__inv_1 | 3 | 1.380 | 3.7536 | 2 |  |
| rebank_inv_2 | 4 | 1.840 | 5.0048 | 4 | 1.33 |
| sky130_fd_sc_hd__inv_2 | 3 | 1.380 | 3.7536 | 4 |  |

Width, area and transistors of our cells come from `build/stats/<cell>.txt` (written by `rebank build`); the kit's size is its LEF `SIZE`, its transistor count the devices Magic extracted.

## tt: 27 C, 1.8 V

| metric | rebank_inv_1 | sky130_fd_sc_hd__inv_1 | ratio | rebank_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|---|---|---|
| delay A->Y, Y falling (ps) | 43.3 | 43.6 | 0.99 | 32.5 | 32.6 | 1.00 |
| delay A->Y, Y rising (ps) | 75.8 | 76.5 | 0.99 | 54.3 | 54.5 | 1.00 |
| output slew 20-80 %, falling (ps) | 29.4 | 29.7 | 0.99 | 20.3 | 20.4 | 1.00 |
| output slew 20-80 %, rising (ps) | 66.4 | 67.3 | 0.99 | 37.0 | 37.4 | 0.99 |
| input capacitance A (fF) | 2.41 | 2.42 | 0.99 | 5.15 | 4.70 | 1.09 |

## ss: 125 C, 1.6 V

| metric | rebank_inv_1 | sky130_fd_sc_hd__inv_1 | ratio | rebank_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|---|---|---|
| delay A->Y, Y falling (ps) | 59.5 | 60.0 | 0.99 | 44.5 | 44.5 | 1.00 |
| delay A->Y, Y rising (ps) | 95.9 | 96.8 | 0.99 | 66.8 | 67.0 | 1.00 |
| output slew 20-80 %, falling (ps) | 43.4 | 43.9 | 0.99 | 25.6 | 25.7 | 0.99 |
| output slew 20-80 %, rising (ps) | 89.1 | 90.3 | 0.99 | 49.1 | 49.5 | 0.99 |
| input capacitance A (fF) | 2.38 | 2.40 | 0.99 | 5.09 | 4.64 | 1.10 |

Source: `build/sim/<cell>/<corner>/result.txt` (worst case over the edges of each arc), from `make reports`.
