# Pulse family (issue 3): topology, sizing and margins

Six cells: `rebank_dpgen_1/_2` (double-edge pulse generator), `rebank_plat_1/_2` (pulse-gated latch),
`rebank_detff_1/_2` (the two in one cell: a double-edge-triggered D flip-flop), all in `cells/`.  Logic benches:
`tests/cases/rebank_<cell>.sp`; margin driver: `flow/pulse.py` (templates in `tests/cases/pulse/`);
CLK->Q against the kit: `flow/clkq.py`.

**Everything measured below is schematic level**: the hand-written CDL with `{delay_l}` resolved, plus the
parasitic estimate of `flow/pulse.py` (see "Parasitic estimate"), combined models, `.param mc_mm_switch=0`.
The kit's `dfxtp_1` in the comparison is Magic-extracted from the kit GDS.  Re-run on extracted netlists when
the layouts exist (commands at the end).

Source: the XNOR-based DET flip-flop paper (Shu et al., "XNOR-Based Double-Edge-Triggered Flip-Flop for
Two-Phase Pipelines", IEEE TCAS-II 2005), Section II: pulse generator of Fig. 4 (the capture-pass XOR/XNOR of Wang,
Fang and Feng 1994 with Mn4 removed and a single output, fed by CLK and a delayed CLK from an inverter with a
long channel), transparent latch of Fig. 5 (lock inverter gated by the complementary pulses, P on Mp1, PB on
Mn2), 21 transistors for the flip-flop.

## Final topology

### rebank_dpgen_1 (14 transistors)

```
            VPWR                 VPWR        VPWR                  VPWR            VPWR
             |                    |           |                     |               |
            MpD  g=CLK          Mp4a g=CKB   Mp3 g=XN (L 0.30)     MpB g=PBI       MpC g=P
  CLK --+   | L=delay_l         |  N4        |                     |               |
        +--g|                   Mp4b g=CLK   +------ PBI ----------+ g             +----- PB
        |   +------ CKB         |            |                     +----- P -------+ g
        +--g|       |           XN ------g--Mn3   MnS1 g=CLK       |               |
            MnD     |           |            |     |               MnB g=PBI       MnC g=P
            |       |           |           VGND   NS              |               |
           VGND     |           |                  MnS2 g=CKB     VGND            VGND
                    |           |                  |
                    |           |                 VGND
          CKB --[Mn1 g=CLK]-- XN --[Mn2 g=CKB]-- CLK       (capture-pass XNOR pair)
```

| devices | role |
|---|---|
| MpD, MnD (W 1.0 / 0.42, L = `delay_l` = 0.8) | delayed-clock inverter CLK -> CKB; CKB lags !CLK by about the pulse width (MnD sets the pulse after a rising edge, MpD after a falling one) |
| Mn1 (g CLK, XN-CKB), Mn2 (g CKB, XN-CLK), 0.42 | the capture-pass XNOR pair: XN low whenever CLK != CKB; only about Vdd - Vtn when CLK = CKB = 1 |
| Mp4a (g CKB, at VPWR), Mp4b (g CLK, at XN), 1.0 | the paper's Mp4 (XNOR high for CLK = CKB = 0) as a series pair: full-swing XN after a falling edge.  CKB-gated device at VPWR so N4 is precharged before CLK falls |
| Mp3 (0.42, L 0.30), Mn3 (0.65) | XN -> PBI inverter (the paper's Mp3/Mn3); Mp3 long so the weak XN high after a rising edge does not fight the pull-down |
| MnS1 (g CLK, at PBI), MnS2 (g CKB, at VGND), 0.65 | rising-edge detector: PBI low while CLK = CKB = 1, with full gate drive |
| MpB (1.0), MnB (0.42) | P = !PBI |
| MpC (0.64), MnC (0.42) | PB = !P: PB follows P, so PB's low pulse covers P's high pulse |

Operation: after a rising CLK edge CLK = CKB = 1 until CKB falls (through the long MnD); MnS1/MnS2 pull PBI low,
P rises, PB falls; when CKB has fallen, Mn1 pulls XN to CKB, MnS2 is off, Mp3 pulls PBI back up.  After a
falling edge CLK = CKB = 0 until CKB rises (through the long MpD); Mp4a/Mp4b pull XN high, Mn3 pulls PBI low;
when CKB has risen, Mn2 pulls XN to CLK = 0 and Mp4a is off.

### rebank_plat_1 (10 transistors, the paper's Fig. 5)

```
                 VPWR                          VPWR         VPWR
                  |                             |            |
                 Mp3 g=XB                      Mp4 g=X      Mp5 g=XB
                  | L1                          |            |
                 Mp1 g=P                        +--- XB -----+ g ---- ... Q
   D --+--[Mn1 g=P ]--+                         |            |
       +--[Mp2 g=PB]--+------ X ----g-----------+           Mn5 g=XB
                      |                         |            |
                     Mn2 g=PB                  Mn4 g=X      VGND
                      | L2                      |
                     Mn3 g=XB                  VGND
                      |
                     VGND
```

Mn1/Mp2 (0.42 / 1.0) input selector; Mp3-Mp1 and Mn2-Mn3 (0.42) the lock inverter XB -> X, switched off during
the pulse by P on Mp1 and PB on Mn2 (as the paper says); Mp4/Mn4 (1.0 / 0.65) forward inverter X -> XB;
Mp5/Mn5 (1.0 / 0.65, the kit dfxtp_1's output sizes) output inverter XB -> Q.  Transparent while P = 1 / PB = 0.

### rebank_detff_1 (24 transistors) and the _2 cells

- `rebank_detff_1` = the 14 devices of `rebank_dpgen_1` + the 10 of `rebank_plat_1`, same sizes and nets (latch
  devices carry an `L` suffix).  Its margin is the dpgen's light-load case (one latch on P/PB), which
  `flow/pulse.py` checks at every grid point.
- `rebank_plat_2`: the output inverter in two fingers (Mp5a/b 1.0, Mn5a/b 0.65); P/PB pins identical to _1.
- `rebank_detff_2` = `rebank_dpgen_1` + `rebank_plat_2` (26 transistors).
- `rebank_dpgen_2` (18 transistors): P and PB drivers in two fingers each; rated load twice _1's.

## Transistor count against the paper's 21, and why

| change | count | reason (measured, schematic level) |
|---|---|---|
| XOR pass pair Mp1/Mp2 and the node X removed | -2 | the draft had replaced Mp4 (gate X) by a CLK/CKB pair, so X drove nothing.  A gate-X Mp4 cannot restore XN at ss 125 C 1.60 V: X only falls to \|Vtp\| (previous session) |
| Mp4 -> Mp4a + Mp4b (series, gates CKB, CLK) | +1 | full-swing XN for CLK = CKB = 0 without X |
| MnS1 + MnS2 (rising-edge detector) | +2 | after a rising edge the nfet pass pair lifts XN only to Vdd - Vtn: 0.95 V at ss -40 C 1.60 V, 1.0 V at ss 125 C.  Without the stack no rising-edge pulse reaches P at ss -40 C 1.60 V even at delay_l = 1.0 (with 4 or 1 load latches) |
| MpC + MnC (PB driven from P) | +2 | with the paper's order (PB from the XN inverter, P = !PB) PB rises before P falls, and the latch needs a much wider pulse: 312 ps when PB rises 60 ps before P falls against 177 ps when it rises 90 ps after (latch draft, ss -40 C 1.60 V, 100 ps slews).  That 12-transistor variant (stack included) reached a ratio of only 1.38 at delay_l 1.0 and 1.55 at 1.2 (partial grid) and lost the pulse at 0.8 |
| flip-flop total | 24 | 14 + 10; the latch is the paper's 10 |

Rejected 12-transistor alternative: the XOR half instead of the XNOR half (Mp1/Mp2 pass pair + an nfet stack
pulling X low for CLK = CKB = 1, a CLK/CKB pfet stack helping P up for CLK = CKB = 0, P = !X, PB = !P): X only
falls to 0.91-0.96 V after a falling edge at ss -40 C 1.60 V (hvt |Vtp|), P stops at 1.37 V (runt), and the
rising-edge pulse ends as soon as CKB < Vdd - |Vtp|: no usable pulse at delay_l = 0.8.

## Sizing rationale

- Only `nfet_01v8` and `pfet_01v8_hvt`, L >= 0.15.  **nfet W >= 0.42**: the combined model set has no
  `nfet_01v8` bin below W = 0.42 (bins start at 0.42/0.55/1.0 ...; W = 0.36 stops ngspice with "could not find a
  valid modelname"); the kit's 0.36 devices are `special_nfet_01v8`, which the template does not allow.
- Widths are limited to two values per row where possible (nfet 0.42 / 0.65, pfet 0.42 / 0.64 / 1.0) for
  diffusion sharing; nothing exceeds the row limits (nfet 0.65, pfet 1.0), fingers instead.
- The stack MnS1/MnS2 and Mn3 need 0.65: with 0.42 the rising-edge pulse is lost at ss -40 C 1.60 V (rated load).
- Mp3 L = 0.30: with 0.15 the weak XN high fights the PBI pull-down; at sf -40 C 1.60 V P stopped at 1.37 V
  (runt) at delay_l 0.8.  L = 0.30 fixed it (min ratio 2.05 -> 3.01 on the same partial grid).
- MpD 1.0: the falling-edge pulse (hvt pull-up) is the longer one; 1.0 instead of 0.64 shortens the longest
  pulse from 1.30 to 1.04 ns (hold time, minimum CLK phase) and keeps dpgen_2 passing with twice the estimated
  wiring capacitance (0.64 failed there: a pulse that did not end within the 3 ns phase).  Cost: CLK pin +1.5 fF.
- Latch Mp2 1.0: the capture of a 1 waits for this hvt pass device at cold; 0.42 needs a 19 % wider pulse at
  ss -40 C 1.60 V.  The other latch sizes hardly move the minimum capture pulse (within about 6 %), so they follow
  CLK->Q: Mp4 1.0 / Mn4 0.65 and the kit-like output 1.0 / 0.65.
- `delay_l` (flow/pulse.py --sweep-l, full grid, rated + light load):

  | delay_l (um) | estimate x1 | estimate x2 (wiring C doubled) |
  |---|---|---|
  | 0.5 | FAIL: runt P (1.30-1.38 V) after a rising edge, ss -40 C 1.60 V, rated load | - |
  | 0.6 | PASS, min ratio 2.56 (fs -40 C 1.60 V) | FAIL: runt (P 1.30 V), ss -40 C 1.60 V, rated load |
  | 0.7 | PASS, min ratio 2.91 | PASS, min ratio 2.46 (ss -40 C 1.60 V) |
  | 0.8 | PASS, min ratio 3.20 | PASS, min ratio 2.91 |
  | 1.0 | PASS, min ratio 3.56 | - |

  The binding limit is not the ratio but the pulse collapsing into a runt at ss -40 C 1.60 V under the rated
  load.  **delay_l = 0.8**: 0.7 is the smallest value that survives twice the estimated wiring; 0.8 adds one
  step because the estimate is not yet checked against this generator's layouts (in the generator's current
  slot model L = 0.7 and 0.8 both take 3 slots).  Lower it after extraction if the sweep allows.
- Pulse width against delay_l (dpgen_1, rated load, CLK slew 50 ps; tt 27 C 1.80 V rising / falling edge, and
  the range over the whole grid):

  | delay_l (um) | 0.5 | 0.6 | 0.7 | 0.8 | 1.0 |
  |---|---|---|---|---|---|
  | tt pulse, rise / fall (ps) | 396 / 323 | 438 / 393 | 481 / 454 | 525 / 513 | 615 / 633 |
  | grid range (ps) | 193-708 | 236-797 | 274-918 | 309-1035 | 372-1276 |

  About 400-500 ps per um of L at tt, falling edge steeper (the hvt pull-up MpD times it).

## Rating

| cell | rated load on P and on PB | CLK slew (20-80 %) | CLK phase |
|---|---|---|---|
| rebank_dpgen_1 | 2 x rebank_plat_1 (P pin 1.4 fF, PB pin 1.7 fF each) + 2 fF wire | 50-200 ps | >= 3 ns |
| rebank_dpgen_2 | 4 x rebank_plat_1 + 4 fF wire | 50-200 ps | >= 3 ns |
| rebank_detff_1/_2 | internal: one latch | 50-200 ps | >= 3 ns |

In the specs: `load_latches`, `load_wire_ff`, `clk_slew_ps`, `clk_phase_ps` (read by flow/pulse.py).

## Margin: method

`flow/pulse.py` (see its docstring).  Per process corner, one generator deck and one capture deck; every
temperature and supply is a block of the deck's control script.  Generator: four copies (rated / light load
x CLK slew 50 / 200 ps); per copy and edge: P's 50 % width, slews, PB-to-P skews, and flags for a missing pulse,
a runt (P < 90 % / PB > 10 % of Vdd), a pulse not over before the next edge, an extra pulse.  Latch: per copy and
edge a harness of two latches (capture 0, capture 1) fed ideal pulses with the measured slews and skews, D from a
drive-1 inverter; minimum capture pulse by bisection (6 halvings of [0, pw]: resolution pw/64, the reported
value is the narrowest width seen to capture, so the ratios come out in steps of 64/k), checked again at
1.25 x and at the real pulse width.  Margin = pw - cap.  (These schematic runs used 6 steps; flow/pulse.py now takes 3, resolution pw/8, to fit CI.)  Grid: tt ss ff sf fs x -40 27 125 C x 1.60 1.80 1.95 V.

## Parasitic estimate (schematic runs)

Every MOSFET: ad = as = 0.26 um x W, pd = ps = 2 (W + 0.26) um.  Every non-supply net: 0.3 fF + 0.2 fF per device
terminal to ground; an uncontacted stack node (two diffusions, no gate, not a port): 0.05 fF.  Against Magic's
extraction of the kit cells: dlxtp_1 7.5 fF extracted vs 9.0 fF estimated in total, dfxtp_1 11.7 vs 12.8 fF;
per net the estimate is 0.62-2.4 x the extraction, low on the long clock nets.  Hence the x2 sensitivity run
(`--est-scale 2`), which every cell passes at delay_l 0.8.

## Margin results (schematic + estimate)

rebank_dpgen_1 with rebank_plat_1 (rated load and light load, both CLK edges, both CLK slews; each cell:
narrowest pulse / widest minimum capture pulse / smallest margin (ps) / smallest ratio):

| corner | T (C) | 1.60 V | 1.80 V | 1.95 V |
|---|---|---|---|---|
| tt | -40 | 587 / 171 / 431 / 3.76 | 440 / 118 / 323 / 3.76 | 376 / 100 / 276 / 3.76 |
| tt | 27 | 668 / 158 / 511 / 4.27 | 506 / 120 / 398 / 4.57 | 400 / 101 / 303 / 4.00 |
| tt | 125 | 687 / 156 / 544 / 4.57 | 501 / 130 / 390 / 4.27 | 419 / 110 / 320 / 4.00 |
| ss | -40 | 704 / 225 / 495 / 3.37 | 521 / 151 / 374 / 3.56 | 445 / 125 / 320 / 3.56 |
| ss | 27 | 805 / 215 / 591 / 3.76 | 608 / 158 / 460 / 4.00 | 478 / 133 / 355 / 3.76 |
| ss | 125 | 854 / 207 / 665 / 4.27 | 613 / 169 / 469 / 4.00 | 506 / 145 / 380 / 3.76 |
| ff | -40 | 482 / 128 / 361 / 4.00 | 367 / 97 / 275 / 4.00 | 309 / 82 / 227 / 3.76 |
| ff | 27 | 536 / 123 / 419 / 4.57 | 414 / 94 / 324 / 4.57 | 325 / 84 / 244 / 4.00 |
| ff | 125 | 551 / 126 / 432 / 4.57 | 405 / 100 / 310 / 4.27 | 334 / 89 / 251 / 4.00 |
| sf | -40 | 640 / 178 / 470 / 3.76 | 449 / 117 / 344 / 4.27 | 360 / 94 / 270 / 4.00 |
| sf | 27 | 681 / 150 / 542 / 4.92 | 492 / 108 / 384 / 4.57 | 381 / 92 / 292 / 4.27 |
| sf | 125 | 674 / 135 / 550 / 5.33 | 478 / 104 / 384 / 4.92 | 395 / 92 / 310 / 4.57 |
| fs | -40 | 548 / 173 / 378 / 3.20 | 430 / 130 / 303 / 3.37 | 373 / 111 / 263 / 3.37 |
| fs | 27 | 635 / 177 / 471 / 3.76 | 509 / 131 / 389 / 4.00 | 408 / 118 / 306 / 3.76 |
| fs | 125 | 700 / 180 / 538 / 4.00 | 521 / 147 / 393 / 3.76 | 435 / 128 / 329 / 3.76 |

Summary (VERDICT lines; all PASS, nothing flagged):

| generator + latch | smallest margin | smallest ratio | with wiring C x2 |
|---|---|---|---|
| dpgen_1 + plat_1 | 227 ps (ff -40 C 1.95 V, rated, falling edge) | 3.20 (fs -40 C 1.60 V, rated, rising edge, CLK slew 200 ps) | 279 ps / 2.91 (fs -40 C 1.60 V) |
| dpgen_2 + plat_1 | 276 ps (ff -40 C 1.95 V, rated) | 3.05 (fs -40 C 1.60 V, rated, rising) | 330 ps / 2.46 (ss -40 C 1.60 V, rated, rising) |
| dpgen_1 + plat_2 (detff_2) | 227 ps (ff -40 C 1.95 V) | 3.05 (fs -40 C 1.60 V, rated, rising) | 273 ps / 2.78 (fs -40 C 1.60 V) |

Worst corner: by ratio fs (and ss) at -40 C 1.60 V, rising CLK edge, rated load: hvt pfets are weakest there
relative to the nfet that times the rising-edge pulse.  By margin in ps: ff -40 C 1.95 V (shortest pulses).
Pulse widths over the grid: 309-1035 ps (dpgen_1), 353-1157 ps (dpgen_2); the longest pulses (ss, 1.60 V)
set the hold time of the flip-flop (D must stay until the pulse has closed, about CLK->P + pw).

## CLK->Q and CLK load (ss 125 C 1.60 V, 5 fF on Q, 50 ps input slews)

`python3 flow/clkq.py build/net/rebank_detff_1.est.spice`:

| cell (netlist) | CLK rise -> Q rise / fall | CLK fall -> Q rise / fall | worst | CLK pin |
|---|---|---|---|---|
| rebank_detff_1 (schematic + estimate) | 420 / 394 ps | 555 / 529 ps | 555 ps | 12.3 fF |
| rebank_detff_1 (schematic, no parasitics) | 272 / 251 ps | 366 / 345 ps | 366 ps | 9.8 fF |
| sky130_fd_sc_hd__dfxtp_1 (Magic-extracted kit layout) | 517 / 531 ps | - | 531 ps | 2.0 fF |

Ratio 555 / 531 = **1.045** (limit 1.2).  The falling-edge path is one stage longer (Mp4a/b -> XN -> Mn3).
At tt 27 C 1.80 V: detff_1 252-377 ps against dfxtp_1 323-325 ps.  The CLK pin is about 6x the kit's: the long
delay inverter's gates hang on CLK (a consequence of the paper's scheme; it scales with delay_l).

## Area (estimated; no layouts yet)

Brief's cost model (contacted device 0.43 um of row, stacked 0.36, device of length L: L + 0.28), diffusion
breaks not counted:

| cell | nfet row | pfet row | budget |
|---|---|---|---|
| rebank_detff_1 (13 n, 11 p) | 1.08 + 10 x 0.43 + 2 x 0.36 = 6.10 um | 1.08 + 0.58 (Mp3) + 7 x 0.43 + 2 x 0.36 = 5.39 um | 15 sites = 6.9 um |
| rebank_plat_1 (5 n, 5 p) | 4 x 0.43 + 0.36 = 2.08 um | 2.08 um | 11 sites = 5.06 um |

The nfet row of detff_1 leaves 0.8 um for breaks; an Euler path needs at least 3 diffusion chains there
(CLK-Mn2-XN-Mn1-CKB-MnD-VGND-Mn3-PBI-MnS1-NS-MnS2-VGND-MnB-P | PB-MnC-VGND-Mn5L-Q | D-Mn1L-X-Mn2L-L2-Mn3L-VGND-Mn4L-XB),
i.e. 2 breaks, with mixed W (0.42/0.65) in the first chain.  In the generator's current placement model (one
site per min-L device, stacked devices not cheaper, L = 0.8 -> 3 slots, L = 0.30 -> 2 slots) the nfet row alone
is 15 slots, a lower bound of 17 sites: **detff_1 cannot reach 15 sites until the generator shares stacked
diffusion and packs long devices as the brief's cost model assumes** (or the cell loses two nfets).
`max_sites` is in the detff_1 (15) and plat_1 (11) specs, so the generator enforces the goal.

Trial with today's generator (built into /tmp, `rebank build C --cells docs/pulse-family`, outputs outside the
repository): all six CDL/spec pairs parse.  rebank_plat_1 places at 11 sites but none of the 4 placements
routes (the same with all nfets 0.42 and all pfets 1.0, so it is router capacity, not diffusion sharing);
rebank_plat_2 (no site limit) routed at 15 sites in 65 s; rebank_detff_1 cannot be placed within 15 sites (its
lower bound is 17); rebank_dpgen_1/_2 had not routed at 20/19 sites when stopped; rebank_detff_2 did not route
within 26 sites.

## Generator status (layouts)

- In cells/: rebank_plat_1 (10 sites, 12.51 um2; dlxtp_1 is 12 sites), rebank_plat_2 (11), rebank_dpgen_1 (14),
  rebank_dpgen_2 (16), rebank_detff_1 (24 sites, 30.03 um2) and rebank_detff_2 (25 sites, 31.28 um2).
- rebank_detff_1/_2 are composite cells (spec key `compose`, crates/rebank/src/compose.rs): the latch and the
  generator, each placed and routed exactly as its own build does, side by side, each mirrored where that turns
  its P/PB towards the seam (detff_1: the generator; detff_2: both); the router keeps the parts' wiring and routes
  P, PB and every net within 10 grid columns (1.15 um) of the seam anew (detff_2 needed 14 columns; the
  generator opens 10, 14, 18, 24 in turn).  Since every pin keeps a router access point (issue 10), dpgen_1
  draws with its P/PB at its right end: unmirrored, its P/PB would have to cross the whole generator, and the
  seam did not route even with 24 columns open.  Both sign
  off like every other cell (Magic/KLayout DRC, LVS against the hand-written 24/26-device CDL, tt/ss sims,
  damage), and the generator checks the CDL against the parts device for device before it draws.
  Keeping the parts' routing is what makes this tractable: the whole 24-device cell as one routing model
  (a single placement of both parts, everything free) gave z3 no answer within its budget, and with only the
  parts' P/PB stubs dropped the seam was too congested (the two pins' vias at row 6 blocked every crossing).
- So the detff area goal (< 20.02 um2, i.e. at most 15 sites) is **not met**: 24 sites.  A flat placement of
  all 24 devices is bounded below by 17 sites in the generator's slot model (one site per minimum-length
  device, 3 for L = 0.8, diffusion breaks), and the flat routing did not converge (see above); the kit's
  dfxtp_1 packs 24 devices into 16 sites with stacked gates at 0.36 um pitch, which this generator does not draw.
- rebank_dpgen_2: 16 sites (a search from 13 found no routing at 13-15), in cells/ with its margin pair
  dpgen_2 + plat_2.

## Commands

```sh
python3 flow/cdl_resolve.py docs/pulse-family/C/C.cdl docs/pulse-family/C/C.spec build/net/C.cdl
python3 flow/pulse.py --dpgen build/net/rebank_dpgen_1.cdl --plat docs/pulse-family/rebank_plat_1/rebank_plat_1.cdl -j 2
python3 flow/pulse.py --sweep-l 0.6,0.7,0.8 --dpgen docs/pulse-family/rebank_dpgen_1/rebank_dpgen_1.cdl --plat ...
python3 flow/pulse.py ... --est-scale 2          # wiring estimate doubled
python3 flow/sim.py rebank_detff_1 tt ss ff ssn40 fs sf --netlist build/net/rebank_detff_1.cdl
python3 flow/clkq.py build/ext/rebank_detff_1/rebank_detff_1.pex.spice      # once extracted
iverilog -g2012 -o build/models_tb.vvp tests/cases/pulse/models_tb.v docs/pulse-family/rebank_*/rebank_*.v && vvp -n build/models_tb.vvp
```

Extracted netlists: pass `build/ext/C/C.pex.spice` as `--dpgen` / `--plat` (auto mode uses them as they are);
the spec is then found in `cells/C/`.  Runtime of one full grid (45 points) with `-j 2`: 196 s wall, 339 s CPU (measured on an otherwise idle machine);
a repeated run with unchanged inputs is a cache hit.

## History (previous session's measurements, still valid)

- With the paper's Mp4 gated by X, XN is not restored after a falling edge at ss 125 C 1.60 V (X only falls to
  |Vtp| through the pfet pass pair); widening Mp4 did not help.
- The first extracted 13-transistor draft (delay_l 1.5) routed at 20 sites; the generator work on folding the
  long-channel inverter and sharing across widths is what the area goal depends on.
