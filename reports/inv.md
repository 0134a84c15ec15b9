# Rebank inverters next to the kit's inv_1 and inv_2

Written by `make reports/inv.md` (`flow/report_inv.py`) from one run: the eight simulations (4 cells x tt and ss) finished within 28 s of each other, 2026-12-16 06:25 UTC; generator and flow at commit `308e9bc`.

- Model set: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (the **combined** set; here `$PDK_ROOT` = `/opt/pdk`), ngspice, `.spiceinit` from `libs.tech/combined/spinit`.
- Corners: `tt` = section tt, 27 C, 1.8 V; `ss` = section ss, 125 C, 1.6 V.
- Netlists: Magic extraction with parasitic capacitance (`build/ext/<cell>/<cell>.pex.spice`), ours from our GDS, the kit's from the kit GDS in `$PDK_ROOT`, by the same script (`flow/magic_ext.tcl`).
- Bench: `tests/cases/<cell>.sp`, the same for all four cells: A driven 0->1->0 with 50 ps (20-80 %) slew, 2 ns steps, 5 fF on Y, VNB = VGND, VPB = VPWR (`flow/sim.py`). Delays at 50 %, slews 20-80 %, Cin = |charge from the A source| / vdd averaged over both edges (includes the Miller charge).
- Ratios are ours / kit: below 1.00 means smaller or faster than the kit.
- **The machine is shared with other jobs**: the solver times below are wall times under whatever load there was, so read them as an order of magnitude. The simulated figures do not depend on load; compare cells through the ratios, which come from one model set and one bench.

## Layout

| cell | sites | width (um) | area (um2) | transistors | solver time (s) | area ratio |
|---|---|---|---|---|---|---|
| rebank_inv_1 | 3 | 1.380 | 3.7536 | 2 | 0.02 | 1.00 |
| sky130_fd_sc_hd__inv_1 | 3 | 1.380 | 3.7536 | 2 | - (kit) |  |
| rebank_inv_2 | 4 | 1.840 | 5.0048 | 4 | 0.96 | 1.33 |
| sky130_fd_sc_hd__inv_2 | 3 | 1.380 | 3.7536 | 4 | - (kit) |  |

Width, area, transistors and solver time of our cells come from `build/stats/<cell>.txt` (written by `rebank build`); the kit's size is its LEF `SIZE`, its transistor count the devices Magic extracted.

## tt: 27 C, 1.8 V

| metric | rebank_inv_1 | sky130_fd_sc_hd__inv_1 | ratio | rebank_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|---|---|---|
| delay A->Y, Y falling (ps) | 43.6 | 43.6 | 1.00 | 34.4 | 32.6 | 1.06 |
| delay A->Y, Y rising (ps) | 76.7 | 76.5 | 1.00 | 57.4 | 54.5 | 1.05 |
| output slew 20-80 %, falling (ps) | 29.9 | 29.7 | 1.00 | 21.3 | 20.4 | 1.04 |
| output slew 20-80 %, rising (ps) | 67.6 | 67.3 | 1.01 | 40.6 | 37.4 | 1.09 |
| input capacitance A (fF) | 2.35 | 2.42 | 0.97 | 4.92 | 4.70 | 1.05 |

## ss: 125 C, 1.6 V

| metric | rebank_inv_1 | sky130_fd_sc_hd__inv_1 | ratio | rebank_inv_2 | sky130_fd_sc_hd__inv_2 | ratio |
|---|---|---|---|---|---|---|
| delay A->Y, Y falling (ps) | 60.1 | 60.0 | 1.00 | 47.0 | 44.5 | 1.06 |
| delay A->Y, Y rising (ps) | 97.0 | 96.8 | 1.00 | 71.2 | 67.0 | 1.06 |
| output slew 20-80 %, falling (ps) | 44.2 | 43.9 | 1.01 | 27.7 | 25.7 | 1.08 |
| output slew 20-80 %, rising (ps) | 90.8 | 90.3 | 1.01 | 54.5 | 49.5 | 1.10 |
| input capacitance A (fF) | 2.32 | 2.40 | 0.97 | 4.86 | 4.64 | 1.05 |

Source: `build/sim/<cell>/<corner>/result.txt` (worst case over the edges of each arc), from `make reports/inv.md`.
