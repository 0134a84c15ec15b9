# Using Rebank cells in an OpenROAD-flow-scripts block

How a designer puts Rebank cells into a block taken through OpenROAD-flow-scripts (`$FLOW_HOME`, platform
`sky130hd`); the workplace notes `shared/notes/block-flow.md` say why each piece is there.

What CI runs of it: the make blocks of sections 2 to 5, taken from this page as they stand (`flow/orfs/doc_config.py`,
which refuses a line that make would read otherwise than it shows), configure the block of `block/`, a 4-word x
4-bit pulse-latch register file with every Rebank cell (dpgen_1/_2, plat_1/_2, detff_1/_2, inv_1/_2) and kit
logic, and OpenROAD-flow-scripts takes it through synthesis, floorplan, placement and CTS in every test run (`make
block-check`): each hook of section 3 and the placement hook of section 5 must be seen to run, holding every Rebank
instance, with no supply pin left unconnected.  Each hook line of section 3 is also put into make's environment and
sourced the way ORFS sources a hook (`tests/doc_hooks.sh`).  Then ORFS routes and merges it (grt, route, finish).
Every SDC the run wrote or read is held to the block's spec (`block/rebank_regfile.spec`: the clock, the input and
output delays, section 6's generated clocks, derates and limits), and so are the Liberties, RC and extraction rules
each step read.  Section 7's sign-off runs on `6_final.gds`: the router's violations 0, Magic drc(full) 0, the kit's
KLayout deck 0, and netgen LVS of the Magic extraction against the power-aware netlist "Circuits match uniquely"
with every Rebank cell compared at transistor level; a copy with a li1 spacing cut in one Rebank cell must fail both
DRC engines and one with a routed wire cut must fail LVS (`block/README.md`).  Not run in CI: the P/PB wire loads
after routing (an earlier register file of the same plan, outside CI, had every P/PB net within its rated wire), a
simulation of the routed block, and the product's own block (register file, CAM and ROM: `block_signoff` in
`reports/unmet.md`).

## 1. Build the library

```sh
make            # the generator, then every cell: build/gds/C.gds (not committed), lef/C.lef, cdl/C.cdl
```

What a block reads:

| view | file | what for |
|---|---|---|
| LEF | `lef/rebank_*.lef` | placement and routing: every li1 and met1 shape of a cell is in a PIN or OBS, and every signal pin has an access point for the detailed router (both checked for every cell) |
| Liberty | `lib/rebank__<corner>.lib` | synthesis, STA, the resizer (one file per corner, the kit's units and templates) |
| GDS | `build/gds/rebank_*.gds` | the merged GDS |
| CDL | `cdl/rebank_*.cdl` | LVS: sizes resolved, read by netgen as it is (the kit's `cdl/` view) |
| Verilog | `cells/*/rebank_*.v` | simulation (Icarus, with `USE_POWER_PINS` for a power-aware netlist); with `-gspecify` each path has the tt Liberty's delays at 53.1 ps input slew and 5 fF load (other corners and loads: OpenSTA's `write_sdf`, read by `$sdf_annotate` under `-gspecify -ginterconnect -Tmax`); Icarus does not carry out the timing checks |

## 2. config.mk

```make
export PLATFORM    = sky130hd
REBANK            ?= /path/to/rebank
export ADDITIONAL_LEFS = $(wildcard $(REBANK)/lef/rebank_*.lef)
export ADDITIONAL_LIBS = $(REBANK)/lib/rebank__tt_027C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(REBANK)/build/gds/rebank_*.gds)
```

- `ADDITIONAL_GDS` is required: without it the merge stops with `LEF Cell 'rebank_...' has no matching GDS/OAS cell`.
- **What synthesis may pick.**  Every pulse-family cell (`dpgen`, `plat`, `detff`) is `dont_use : true` in the
  Liberty, and Yosys honours it in `dfflibmap` and `abc`: a plain RTL flop or latch never becomes a Rebank cell
  (`flow/yosys_map.py` tests it).  The pulse cells go into a block only by explicit instantiation.  The inverters
  (`rebank_inv_1/_2`) stay usable; to keep synthesis and the resizer to the kit's cells altogether, add
  `export DONT_USE_CELLS += rebank_inv_1 rebank_inv_2`.
- **Corners.**  `lib/` holds tt 27 C 1.80 V, ss 125 C 1.60 V, ss -40 C 1.60 V, ff -40 C 1.95 V, fs and sf 27 C
  1.80 V, each characterized again in every CI run and held to the committed file (`make lib`).  A
  two-corner flow takes `SLOW_LIB_FILES`/`FAST_LIB_FILES` with the ss_125C and ff_n40C files beside the kit's.

## 3. Keep the hand-instantiated cells as they are

The resizer would otherwise size, buffer or remove the generators and latches.  Set `dont_touch` on them before
floorplan and lift it around the two steps that must rewire them (the power grid and CTS; ORFS's CTS step also
runs its timing repair and detailed placement between the two CTS hooks, so the Rebank cells are open to the
resizer there too: `block-check` counts them after it):

```make
# set_dont_touch
export PRE_FLOORPLAN_TCL = $(DESIGN_DIR)/pre_floorplan.tcl
# unset_dont_touch: global_connect skips dont_touch instances (ODB-0383, no power pins)
export PRE_PDN_TCL       = $(DESIGN_DIR)/pre_pdn.tcl
# set_dont_touch
export POST_PDN_TCL      = $(DESIGN_DIR)/post_pdn.tcl
# unset_dont_touch: CTS rewires the clock sinks
export PRE_CTS_TCL       = $(DESIGN_DIR)/pre_cts.tcl
# global_connect, then set_dont_touch
export POST_CTS_TCL      = $(DESIGN_DIR)/post_cts.tcl
```

(A comment goes on a line of its own: make keeps the blanks before a `#` after a value, and a hook path that ends in
blanks is a file ORFS cannot source.)

each hook selecting the cells by master, e.g.

```tcl
set rebank [get_cells -hierarchical -filter "ref_name =~ rebank_*"]
set_dont_touch $rebank
```

- `global_connect` skips a dont_touch instance, whose VPWR/VGND/VPB/VNB then stay unconnected in the database,
  and the LVS of the power-aware netlist fails with "Top level cell failed pin matching".  It says so
  (`ODB-0383`) only sometimes, so count the unconnected supply pins on the final database instead:
  ```tcl
  set n 0
  foreach it [[ord::get_db_block] getITerms] {
    if {[[$it getMTerm] getSigType] in {POWER GROUND} && [$it getNet] eq "NULL"} { incr n }
  }
  puts "UNPOWERED_ITERMS: $n"      ;# must be 0
  ```
- In `POST_CTS_TCL`, `global_connect` comes **before** `set_dont_touch`: CTS (`repair_clock_inverters`) copies an
  inverter that drives clock sinks, a `rebank_inv_*` among them, once per sink, and CTS inserts clock buffers;
  the new instances need their supply pins before dont_touch hides them from `global_connect`.

## 4. Clock tree: the generators' CLK, never their pulses

A generator (`rebank_dpgen_*`) turns each CLK edge, rising and falling, into a pulse on P (and its complement on
PB) that opens the latches it drives.  Its CLK is a clock sink; P and PB are pulse nets that CTS must not buffer
(a buffer stage changes the pulse width, which `flow/pulse.py` proved only for the cell's own rated load).  Give
CTS the clock root only:

```make
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
```

(`CTS_ARGS` replaces ORFS's whole argument list, so its defaults are repeated; `clk` is the block's clock net.)

## 5. Loads and placement of the pulse family

| generator | rated load (flow/pulse.py, every corner -40 C .. 125 C) | P max load in the Liberty |
|---|---|---|
| `rebank_dpgen_1` | 2 `rebank_plat_1` on P/PB plus 2 fF of wire on each | 10 fF (PB 5 fF) |
| `rebank_dpgen_2` | 4 latches (`plat_1` or `plat_2`) plus 4 fF of wire on each | 20 fF (PB 10 fF) |

- The Liberty's PB limit is a little below the rated load (2 x 1.55 fF of plat_1 PB pins + 2 fF of wire = 5.1
  fF against 5 fF; 10.2 fF against 10 fF for dpgen_2): STA reports a max-capacitance violation on PB at the
  rated load.  It is an open point (`reports/unmet.md`, rated_load_limits).
- Never load a generator beyond its rating: use more generators (one per two or four latches) rather than a
  buffer on P.  PB drives only the latches' PB pins.
- Place each generator beside the latches it drives, so that the P/PB wire stays within the rated 2 or 4 fF: in
  the trial block, OpenRCX gave 0.11 to 0.20 fF per um of routed P/PB wire, so 2 fF is some 10 um.  Neither the
  placer nor a Verilog module keeps them together (the flow flattens the design): left to the placer, 9 of the
  trial's 12 P/PB nets were over their rated wire (up to 6.7 fF against 4), and STA flagged PB's max
  capacitance and slew.  `flow/orfs/rebank_pulse_place.tcl`, a hook after global placement, stacks each
  generator and the latches on its P net in one column (the generator in a row, its latches in the rows above
  and below, each shifted and mirrored so that its P pin lies over the generator's), at the free place nearest
  to where global placement left them, FIRM, so that nothing later moves them:
  ```make
  export POST_GLOBAL_PLACE_TCL = $(REBANK)/flow/orfs/rebank_pulse_place.tcl
  ```
  In the trial every P/PB net then came out at 0.6 to 2.0 fF of wire (dpgen_1: 2 fF rated, dpgen_2: 4 fF), at
  30 to 60 % core utilization.  The hook needs as many free rows above and below a generator as it has
  latches, and stops with `FLW-901` when no column fits.
- `rebank_detff_*` holds its own generator and latch: a flop of its own, with no pulse net outside the cell.

## 6. Timing of the pulse latches

With only the block's clocks in the SDC, STA takes a latch driven by a generator's P as open for half the word
clock's period (the trial: "nominal pulse width 10.000, max time borrow 10.5"), which is optimistic.  Give each
generator's P a generated clock of its own, a pulse at every edge of the generator's CLK:

```tcl
create_generated_clock -name p_gen0 -source [get_pins gen0/CLK] -master_clock wclk -edges {1 1 2} [get_pins gen0/P]
```

- `-master_clock` is required: without it OpenROAD 26Q2 hangs at its first timing update.
- With propagated clocks the pulse width is the difference of the Liberty's CLK->P rise and fall delays (the
  trial: 0.675 ns of latency difference, max time borrow 0.50 ns, min pulse width met); before CTS, with ideal
  clocks, the pulse has no width and the latch checks are pessimistic.  Do not add `-edge_shift` for the
  width: it adds to the arcs.

## 7. Sign-off of the merged GDS

As in the workplace notes `shared/notes/block-flow.md`, section 4: Magic `drc(full)` and the kit's KLayout deck
(`-rd feol=1 -rd beol=1 -rd offgrid=1`) on `6_final.gds`, Magic extraction, and netgen LVS against a power-aware
netlist (`write_verilog -include_pwr_gnd` from `6_final.odb`) with the kit's spice netlist and `cdl/rebank_*.cdl`
read as schematics.  ORFS's own `make lvs` cannot read the cells' CDL; use Magic and netgen.
