# Views and their checks (flow/views.mk)

```sh
make -j$(nproc) datasheets    # docs/datasheets/C.md for every cell in cells/*/ (commit them) + build/png/C.png
make -j$(nproc) views-check   # every check below (tests/run.sh stage `views`)
```

Nothing here is per cell: a new folder `cells/C/` is picked up as soon as it has `C.md` (description),
`C.v` (model), a `kit_peer` spec key, and its cell in the committed `lib/*.lib` (`make lib`).

## Datasheets (`flow/datasheet.py`, `flow/png.py`)

`docs/datasheets/C.md` is generated, never edited: `make datasheets` regenerates `build/datasheets/C.md`
and copies it over when it changed (as `make lib` does for `lib/`).  Inputs, and nothing else:

| input | gives |
|---|---|
| `cells/C/C.md` | title, function, schematic, transistor-count note, notes (hand-written, format below) |
| `cells/C/C.spec` | pin directions, `kit_peer`, `margin` |
| `cells/C/C.cdl` | transistor count by device model (`m=` counted) |
| `lef/C.lef` | width in unithd sites, area |
| `build/stats/C.txt` | the generator's transistor and site counts, which must agree with the CDL and LEF |
| `build/char/C/K.json` | pin capacitance, delay, transition, energy, leakage, timing checks at corner K in LIB_CORNERS (all six) |
| `build/char/P/{tt,ss}.json` | the kit peer P (spec `kit_peer`), characterized by the same flow from the kit's GDS |
| `build/margin/C.json` | the margin section, only when the spec has `margin = pulse` or `margin = keeper` |

- **Corners**: the `LIB_CORNERS` (all six: tt, ss, ff_n40C_1v95, ss_n40C_1v60, fs_027C_1v80, sf_027C_1v80), from
  the characterization JSONs that the Liberty files are written from.  CI characterizes every one of them and
  holds each committed `lib/` file to the one written in the run (tests/run.sh stage liberty).  After a cell
  changes: `make lib`, then `make datasheets`, and commit both.
- **Numbers** pass through `flow/liberty.py`'s writer first (4 significant digits, the worst `when` state per
  arc), so a datasheet shows what the Liberty carries.  Reference point: input slew 53.1 ps (a grid point of the
  kit's axis) at 5 fF and at the output's max load, by bilinear interpolation (`lib_check.bilinear`).
- **Model set**: named in the header of every page.  Every JSON used, the peer's included, must name the same set.
- **Kit peer**: one row per tt/ss corner each for C and P: sites, area, transistors, largest input cap, worst
  delay and transition, energy of one output cycle (rise + fall), mean leakage.
- **Picture**: `klayout -zz -r flow/png.py -rd cell=C` renders the GDS with the PDK's `sky130A.lyp` colours at
  150 px/um into `build/png/C.png` (never committed); the page links it as `../../build/png/C.png`.
- **Deterministic**: no dates, no machine paths, fixed formats.  CI checks `docs/datasheets/C.md` ==
  `build/datasheets/C.md` with a unified diff on failure (`datasheet.py equal`), as `lib_check.py equal` does for lib/.

### The description file `cells/C/C.md`

```markdown
# C                                  <- first line: the cell name
One-line title (drive strength, family).

## Function                          <- required
What the cell does, its Boolean function or its behaviour around the clock.

## Schematic                         <- required; an ASCII schematic in a ```text block
(words around the block are kept: e.g. "Reconstructed from Shu et al., Fig. 4; Mp4 replaced by a
series pfet pair for a full-swing pull-up, see docs/pulse-family-notes.md")
    ```text
    ... ASCII art ...
    ```

## Transistor count                  <- optional; printed under the counted number
e.g. "11 in the paper's generator; 13 here: the full-swing pull-up adds two."

## Notes                             <- optional; printed at the end
```
Any other `## ` heading, a second `# ` heading, a missing or empty Function/Schematic, or a schematic without a
``` block is an error.

### The margin JSON `build/margin/C.json`

For the pulse family (pulse margin: pulse width against what the latch needs) and keeper cells (keeper margin).
The cell's spec says `margin = pulse` or `margin = keeper`; then make needs `build/margin/C.json` as a
prerequisite, so **the rule that measures it must be added to make** (no rule: make stops with "No rule to make
target build/margin/C.json", the page is not silently left without it).  Without the key the section is left
out, and a margin file given anyway is refused.

```json
{"format": 1, "cell": "rebank_dpgen_1", "kind": "pulse",
 "what": "P pulse width minus the narrowest pulse rebank_plat_1 captures",
 "unit": "ps",
 "models": "sky130A libs.tech/combined/sky130.lib.spice (mc_mm_switch=0)",
 "source": "flow/<script>.py, bench ...",
 "rows": [{"corner": "tt", "condition": "CLK rise, P 5 fF", "value": 435.0, "required": 210.0},
          {"corner": "ss", "condition": "CLK fall, P 5 fF", "value": 760.0, "required": 380.0}]}
```
`models` must equal the characterization's model set; corners are flow corners (tt ss ff ssn40 fs sf).  The
page prints value, required, margin = value - required (a negative margin is printed in bold, "short") and
value/required.

## The all-cell abutment array (`flow/context.py -rd cells="..."`)

`build/ctx/all_array.gds`, top `all_array`: row 0 (R0) `tap inv_1 C1 ... Cn inv_1 tap`, row 1 (FS, sharing the
VPWR rail and the nwell) the cells in reverse order, so each cell meets other neighbours.  Taps go in wherever a
row segment between taps would exceed 2 x 14 um, so no point is more than 14 um from a tap (LU.2/LU.3 need
< 15 um).  Checked by Magic full DRC and the kit's KLayout deck (`-rd feol=1 -rd beol=1 -rd offgrid=1`) through
`magic_drc.tcl` and `klayout_drc.sh`: both must report 0.

Damaged arrays (`build/check/all/array_damage.ok`): no taps (Magic must report nwell.4/LU), a 0.07 um slit after
the first cell (Magic li.3/met1.2, KLayout li.3/m1.2), and the cells repeated to 60 um rows: clean with the
inserted taps, LU.2/LU.3 with taps at the row ends only.  The last pair shows the tap insertion itself works
before the library is long enough to need it.

## Verilog models against the Liberty (`flow/model_check.py --lib`, `flow/model_arcs.py`)

Every timing group of C in every committed `lib/*.lib` must have its specify entry in `cells/C/C.v`, and every
entry its timing group: combinational arcs <-> `(R => P)`/`(R *> P)` (any `if`), rising/falling_edge <->
`(posedge|negedge R => ...)`, setup/hold/recovery/removal <-> `$setup`/`$hold`/`$setuphold`/`$recovery`/
`$removal`/`$recrem`, min_pulse_width <-> `$width(posedge|negedge R)`.  The arc sets of all lib files must agree.
The model is then compiled with `iverilog -gspecify` and run.  Damaged models (`model_damage.ok`): the first path
deleted (must be "missing") and a path the Liberty lacks added (must be "not in the Liberty").  The function
check (`model/C`, tests/run.sh stage `models`) compares the model with the bench: every input combination against
its FUNCTION, and for sequential benches the bench's own PWL sources replayed as logic events (50 % crossings)
with every `*@ EXPECT` sampled (x/z fails).  Damaged copies built each run must fail it: the first output
inverted (`invert_out`) and the first input tied to 0 (`stuck_in`).

## The models' specify numbers (`flow/model_delays.py`, `flow/model_check.py --timing`, `flow/model_timing.py`)

`make models` writes the numbers of every model's specify block from the tt Liberty of the run
(`build/lib/rebank__tt_027C_1v80.lib`) into `build/models/C.v` and copies it over `cells/C/C.v` when it changed
(commit them).  Nothing else of the model changes: its behaviour and its specify entries are written by hand, and
the block's first line names the library and the point.  The point is the datasheets' (`lib_check.REF_SLEW`,
53.1 ps on every input, `REF_LOAD`, 5 fF on every output), each number written to the model's precision
(`` `timescale 1ns / 1ps ``: 1 ps):

| entry | number |
|---|---|
| `(R => P) = (rise, fall)`, `(R *> P)` | `cell_rise`, `cell_fall` of P's combinational timing group related to R |
| `(posedge R => (P +: D)) = (rise, fall)` | the same of its `rising_edge` group (`negedge`: `falling_edge`) |
| `$setuphold(E R, F D, setup, hold)` | `rise_constraint` (F = posedge) or `fall_constraint` of D's `setup_`/`hold_rising` (E = posedge) or `_falling` group related to R, at 53.1 ps on both pins |
| `$width(E R, w)` | R's `min_pulse_width`: `rise_constraint` for posedge (a high pulse), `fall_constraint` for negedge |

A timing check must name the data edge, since the Liberty has a number for each; an entry without a table, two
timing groups for one entry, a path with two sources or destinations, a specparam or a `` `timescale `` unit other
than the Liberty's `time_unit` is refused with one line naming the file and line, and nothing is written
(`tests/model_delays_test.sh`: a check without the data edge, a `` `timescale 1ps ``, a `$period`).

Checks (stage `views`):
- `model_timing/C`: OpenSTA (`report_dcalc`) on the run's tt Liberty, one instance at the same point, gives every
  arc's delay and every check's limit.  The model runs in Icarus with `-gspecify` (inputs in Gray order; a clocked
  cell's clock every 5 ns with data changing between edges); each 0/1 output change is timed from the latest change
  of a pin the Liberty times that output from, and must be OpenSTA's delay for that arc within 0.5 ps (half the
  model's precision); every arc must be seen.  Icarus Verilog 13 parses `$setuphold` and `$width` and carries
  none of them out ("Timing checks are not supported"), so the limits are read from the model's text and held
  to OpenSTA's the same way; a check the Liberty has and the model lacks, or the other way, fails.
- `model_written/C`: `cells/C/C.v` equals what `make models` writes from the run's Liberty (`flow/committed.py`).
- Damaged copies (`tests/model_timing_damage.py`), each must fail: the first path's rise and fall one step (1 ps)
  late and early, the first path whose rise and fall differ with them exchanged, and for a latch or flip-flop the
  first `$setuphold`'s setup and hold and the first `$width` one step up and down (a pulse generator: the width);
  the rise change alone must also fail `model_written`.
- The case c-verilog-delay (`tests/verilog_delay_case.py`, kept as filed in `tests/fixtures/`): its bench prints
  rebank_inv_1's A rise -> Y fall, which must be OpenSTA's within 0.5 ps, and one step more on a damaged copy.
- `model_sdf/rebank_inv_1/<ss library>` (`tests/model_sdf_test.py`): another corner by SDF, as the README says:
  OpenSTA's `write_sdf` from the run's ss Liberty, annotated in Icarus (`-gspecify -ginterconnect -Tmax`), must give
  OpenSTA's delay within 0.5 ps and not the model's tt number.
- Gate fixtures `tests/cases/gates/model_timing/` (0.525 ps off each way fails, 0.475 ps passes, per term) and
  removed or garbled inputs (`tests/gate_inputs.sh`: report, Liberty, limit, no `sta` on PATH).

## No X after the first active edge (`flow/model_check.py --no-x`, `flow/model_x.py`)

A model must give 0 or 1 at every output from the first active edge after its inputs are known: a flop whose
first edge from a clean CLK = 0 gives Q = X (the detff models' previous-clock register started at X) passes the
function check, whose stimulus happens to make an X -> 0 event at time 0, and fails in a design that declares
its clock `reg clk = 0`.  `model_x/C` (stage `models`) runs every cell with a clock (spec `lib_class` latch,
flipflop, pulsegen; clock, complement and data from `lib_clock`, `lib_clock_complement`, `lib_data`) twice in
Icarus, inputs known from time 0 both times: declared with their values (no event; first edge at 0.1 ns,
sooner than any delay in a model) and assigned at time 0 (an X -> 0 edge, which a model may answer with X
for a while; first edge one phase later).  The clock toggles every 5 ns (or `clk_phase_ps`), the data
changes between edges, and from the first active edge on every output is sampled after each edge and data
change and before the next edge, and watched for any x/z in between; compiled plain and with `-gspecify`.
With `-gspecify` an output takes its first known value a path delay after the first active edge, so that edge's
first sample is taken 1 ps before the data change that follows it.  Combinational cells are `NA`.  Damaged copy built each run (`x_start`): the start value of the model's
previous-clock register (`c = CLK;`) made `1'bx`, the old detff; it must fail.  A latch keeps no previous clock
(`NA`); a flip-flop or pulse generator whose model has no such statement is an error, not a pass.  tests/run.sh
prints an `NA` as `SKIP <test> [<kind>] (<why>)`, never a PASS, and the unmet list gives each kind one row.

## Logic faults (`flow/logic_damage.py`, `flow/inner_cut.py`)

- `input_swap`: two inputs exchanged in the layout (pin labels, `damage.py -rd only=swap`).  The pair is the first,
  in spec order, that netgen tells apart in the CDL itself (each pair is swapped in a CDL copy and compared);
  extraction + LVS must then fail.  One input, or every pair symmetric: `NA` with the reason.  rebank_plat_1:
  D and P (the issue's planted fault).
- `inner_cut`: every inner net of the CDL in turn (the undamaged extraction is matched to the CDL device by
  device, which names each layout net; Magic's `a_X_Y#` gives a point on it, `inner_cut.py -rd at=X,Y`), each
  in its own damaged copy, and every copy must fail LVS (rebank_plat_1: L1 and L2, the lock inverter's stack
  nodes, X and XB).  The cut: all licons on one of
  its terminal pieces removed, else one cut removed, else a 0.05 um slit through a shared source/drain between two
  gates.  The split is re-checked by rebuilding the layout's nets, then LVS must fail.  No inner net in the CDL:
  `NA`; inner nets in the CDL but nothing to cut in the layout: failure.
- The inverters have one input and no inner node, so both are `NA` for them (a `SKIP` line and a row of the
  unmet list per kind, never a PASS).  The same code runs on a 3-input stand-in (`standin_a21oi_1`, kit a21oi_1 written out by
  `flow/standin.py`), where both faults must be caught (`NA` there is a failure): A1/A2 swapped ("Top level cell
  failed pin matching"), and the series node of the A1-A2 nfet stack slit ("Netlists do not match").
