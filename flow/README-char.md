# Characterization and Liberty (flow/char.mk, char.py, measure.py, ngdeck.py, liberty.py, lib_check.py, yosys_map.py)

```sh
make -j$(nproc) lib          # every cell in cells/*/ at the six LIB_CORNERS -> lib/rebank__tt_027C_1v80.lib,
                             #   ss_125C_1v60, ff_n40C_1v95, ss_n40C_1v60, fs_027C_1v80, sf_027C_1v80
make -j$(nproc) lib-check    # checks (a)-(d) for LIB_CORNERS (all six; (b) at RESIM_CORNERS: tt ss), stamps in build/check/lib_<corner>/
make -j$(nproc) reports      # also kit dlxtp_1, dfxtp_1, inv_1 through the same flow -> reports/char_kit.md (flow/reports.mk)
python3 flow/char.py CELL CORNER [--spec S] [--netlist N...] [--out J] [--jobs N]   # one cell, one corner
```

Inputs of a cell C: `build/ext/C/C.pex.spice` (Magic extraction with parasitic C, made by
`make -f flow/checks.mk build/check/C/ext.ok`; port order = the CDL's `.subckt` line), `cells/C/C.spec`,
`lef/C.lef` (area).  Outputs: `build/char/C/<corner>.json` (all numbers, SI units), `build/lib/*.lib`;
`make lib` copies changed files to `lib/` (commit them).  Model set: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`,
`.param mc_mm_switch=0`: each deck holds the section's own lines (its `.param` and `.include` lines, paths made
absolute; `ngdeck.model_section`) where `.lib FILE SECTION` would stand, because ngspice 45 took 6.2 s to load
`.lib ... tt` for a one-transistor deck and 0.25 s for the section's lines (the same operating point to the
last printed digit; all six Liberty files came out byte-identical both ways); corners as in flow/sim.py (tt 27 C 1.80 V, ss 125 C 1.60 V, ff -40 C 1.95 V,
ssn40 = ss -40 C 1.60 V, fs/sf 27 C 1.80 V).  The model set and corner are named in every Liberty header.

## The spec keys (no code per cell)

| key | value | used by |
|---|---|---|
| `lib_class` | `combinational`, `latch`, `flipflop`, `pulsegen` | all |
| `lib_function_<OUT>` | Boolean expression over the inputs (`! ~ & \| ^ ( )`) | combinational |
| `lib_clock` | the clock pin (a latch: its enable) | latch, flipflop, pulsegen |
| `lib_clock_active` | `high` (default) or `low`: the level at which a latch is transparent | latch |
| `lib_clock_edges` | `rise` (default), `fall`, `both` | flipflop, pulsegen |
| `lib_clock_complement` | a pin always driven as the complement of `lib_clock` (same time, same slew) | latch, flipflop |
| `lib_data`, `lib_q` | data input, stored-value output | latch, flipflop |
| `lib_pulse`, `lib_pulse_complement` | pulse output (high for a while after every active clock edge), its complement | pulsegen |
| `lib_max_load`, `lib_max_load_<OUT>` | largest table load (default 160f); the axis is 7 loads from max/320 to max, geometric | all |
| `lib_settle` | how long the cell stays busy inside after an input edge at tt (e.g. an internal pulse); sizes the table slots and the constraint trials (x1.8 at ss); too short costs a rerun (the flow doubles it) | optional |
| `lib_half_period` | base clock phase of a constraint trial (default 2n) | optional |
| `lib_dont_use` | `true`: `dont_use : true` in the Liberty (synthesis and the resizer never pick the cell); required for every `latch`, `flipflop` and `pulsegen` cell (flow/yosys_map.py) | optional |
| `lib_area` | area in um2 when there is no LEF (stand-ins only) | optional |

The pulse family's keys (as in cells/*/*.spec):

```
# rebank_plat_1/_2: pulse-gated transparent latch, transparent while P = 1, PB = !P
lib_class = latch
lib_clock = P
lib_clock_active = high
lib_clock_complement = PB
lib_data = D
lib_q = Q
lib_dont_use = true            # opened by a generator's P/PB, never by a plain clock
lib_max_load = 160f            # 320f for _2

# rebank_detff_1/_2: double-edge-triggered flip-flop
lib_class = flipflop
lib_clock = CLK
lib_clock_edges = both
lib_data = D
lib_q = Q
lib_settle = 1.6n              # the internal pulse (measure it: the first run says if it was short)
lib_dont_use = true            # synthesis must not map plain flops onto it
lib_max_load = 160f

# rebank_dpgen_1/_2: pulse generator
lib_class = pulsegen
lib_clock = CLK
lib_clock_edges = both
lib_pulse = P
lib_pulse_complement = PB
lib_settle = 2n                # the draft's pulse after CLK fall still draws current 1.9 ns after the ramp at tt
lib_dont_use = true
lib_max_load = 20f             # what P can still pulse into (the draft: no full pulse at 40 fF, tt)
lib_max_load_PB = 5f           # PB drives the P buffer: loading it kills the pulse
```

## What is measured, and how

All runs are ngspice transients on the extracted netlist, batched: **one instance per load, all driven
by one event sequence** that walks every input slew in turn (a deck per group of loads: small loads
with short slots, large loads with long ones, side by side).  Each instance has its own VPWR source
(energy) and its own input sources (input charge).  A slot ends only when every output is within 2 % of
its rail and the supply delivered < 3 % of the slot's energy in the slot's last part; otherwise the flow
doubles the slot time and runs again (so windows never cut an edge short).  Time steps come from the
truncation-error control (`reltol=3e-5 trtol=1`), which kept 50 % crossings within 0.2 ps and 20-80 %
times within 2.4 % of a 1 ps fixed-step run on dfxtp_1 at a quarter of the points of a 4 ps step (the
default error control with a 50 ps step was 20 ps off).  Constraint trials use `reltol=1e-4 trtol=1`
(trial delays within 0.6 ps on average, 4.5 ps at most, of the tighter setting, at 0.7x the time).

- **Grid: 7 x 7** (input slew 0.01 ... 1.5 ns, the kit's axis; load max/320 ... max, geometric, the kit's
  spacing).  Why 7 x 7 and not 5 x 5: the kit uses 7 x 7, so OpenSTA mixes our cells with kit cells on
  the same ranges and our tables can be compared with the kit's point by point; delay is strongly
  non-linear in slew at the small end, and with 5 points the geometric step grows to 3.5x (slew) and
  4.2x (load), which roughly doubles the bilinear error (check (b) measured 0.0-4.6 % at the middle
  of a 7 x 7 cell, the largest on the inverters' cell_fall, where 5 x 5 would come close to the 10 %
  limit).  A 7 x 7 table costs little more than 5 x 5: the loads run in parallel instances and the
  slews in one sequence.
- **Delay** 50 % -> 50 %; **transition** 20 % -> 80 % (Liberty thresholds say so); arcs found from the
  class: combinational (from the function: every input, every sensitizing state; the table keeps the
  worst state), latch (enable opening -> Q: `rising_edge`; D -> Q while open: `combinational`),
  flipflop (`rising_edge` and/or `falling_edge`), pulsegen (`combinational non_unate`: cell_rise = pulse
  start, cell_fall = pulse end, worst of the two clock edges).
- **Internal energy** (power tables): supply energy of the event's slot minus 1/2 C_load Vdd^2 per output
  transition on the external load (the kit's convention; so fall_power goes negative at large loads).
  Input pins: energy of edges that move no output (clock edges without a change, data edges with the
  clock at rest), taken where the cell is at rest (the event before moved no output either; without such
  an edge, every edge of the pin).  A power tool adds an input pin's energy at every edge of the pin and an
  arc's energy at every output transition, so an arc holds what its event costs beyond its related pin's
  energy for that edge, plus what the next edge at rest costs beyond that pin's energy (a latch closing on
  the value it just took pays the end of the change), shared among the changes since the last rest; pin
  and arc then add up to each event once.  (When the arc held the whole event, OpenSTA counted
  rebank_detff_1's clock twice: 1.81 x the circuit with data changing at every edge, the case c-detff-power.)
  Pulse generator: the whole clock event's energy sits on the pulse output's rise_power.
- **Pin capacitance**: |input charge| / Vdd over edges that move no output (else over arc edges), at
  slew 0.1225 ns and the smallest load; rise and fall separately.  A complement pin's own charge is
  integrated during the clock's edges.
- **Setup, hold, minimum pulse width** (3 x 3 tables over data slew x clock slew 0.01/0.5/1.5 ns; pulse
  width over 3 clock slews): pass/fail trials run back to back on one instance, each writing !v first,
  then testing the capture of v.  A trial passes if the output ends at v and its last 50 % crossing is no
  later than 110 % of the nominal delay (measured at the largest offset, which must pass).  Search:
  5 offsets over the range, then 3 rounds of 4 inside the bracket (last fail, first pass), then for setup
  and hold linear interpolation of the delay to the 110 % point; brackets end at 3-20 ps.  A minimum
  pulse width is measured for the capture of a 0 and of a 1 (a latch or flip-flop; the Liberty keeps the
  larger: capturing a 0 needs 6 to 57 % more on the pulse latches) and is the bracket's passing end plus
  its width: the delay climbs steeply as the pulse narrows, so no interpolated width is one a trial showed
  to work, and a bench of its own (the case c-plat-mpw0, checked on every latch and corner) needed about
  0.5 to 1 ps more than the passing end.  A range that passes everywhere, or a point that never captures,
  is an error (raise `lib_half_period`), except a pulse width that passes down to the narrowest
  full-swing pulse (slew/0.6), which is reported as that limit (as the kit does).  Setup = data edge
  before the active (latch: closing) edge; hold = data leaving after it (Liberty rise/fall_constraint =
  the data edge's direction).
- **Leakage**: every stable state (inputs x stored bit) written, then held 200 us; the supply current at
  the end (checked flat, < 2 % + 0.05 pA, over the second half; internal nodes relax for tens of us after an
  edge; while a state is still moving the hold is doubled, up to 1.6 ms: rebank_plat_1 at tt needs 400 us) with
  gear integration, gmin and abstol 1e-15.  `leakage_power` per state with `when`, `cell_leakage_power`
  = mean.

## Speed

Decks are cached by content (sha256 of the deck text, the netlist bytes, the model path and
ngdeck/measure/char.py) in build/char/cache: a rerun with nothing changed runs no ngspice, a changed
netlist/spec/script reruns exactly the decks it changes.  `flow/char.py` takes extra parallel decks
from make's jobserver (GNU make 4.4 fifo or pipe); alone it uses `--jobs`/`CHAR_JOBS`/all CPUs.
Constraint rounds are fixed-size decks (results do not depend on -j).  Progress: one stderr line per
deck (also kept in `build/char/C/K.json.progress.log` under make).

Measured with `make -j6 lib` (all six corners) from an empty cache, on 6 of this host's 8 CPUs while a CI run used
the other 2 (2026-12-17; simulation seconds summed over a cell's decks, each deck one single-threaded ngspice;
the range over the six corners):

| cell | transistors | per corner | decks |
|---|---|---|---|
| rebank_inv_1 / rebank_inv_2 | 2 / 4 | 1-3 s | 3-4 |
| rebank_dpgen_1 / rebank_dpgen_2 | 14 / 16 | 12-19 s | 7 |
| rebank_plat_1 / rebank_plat_2 | 10 / 12 | 23-38 s | 7-8 |
| rebank_detff_1 / rebank_detff_2 | 24 / 26 | 137-186 s | 7-8 |

The six corners took 2459 simulation seconds in all, 9 min 34 s of wall time.  Most of a sequential cell's time
is the 4 rounds of constraint trials (about 0.08 s per trial for detff).  From the cache a cell costs 0.2 s;
`make lib` with nothing changed 0.06 s.

## Checks (make lib-check, tests/run.sh stage `liberty`)

- (a) `lib_check.py sta`: OpenSTA reads the Liberty and a generated one-instance Verilog per cell; the
  timed paths must exist, go through the cell with a positive delay (flipflop/latch: clock -> Q, setup
  and hold at D; a double-edge flop launches from both clock edges), with no Error/Warning.  Damaged
  copy: every timing group removed -> must fail for every cell.
- (b) `lib_check.py interp` (make test: `lib/K/interp/<cell>/<kind>` at the corners of `RESIM_CORNERS` in
  flow/char.mk, tt and ss; the other four are listed as skipped: the decks take about 2 CPU minutes per corner):
  every delay, transition, internal power, capacitance, setup, hold and min_pulse_width entry of every cell against
  a simulation of its own, `flow/lib_resim.py` (its records in build/libcheck/K/interp/C.sims.json).  It imports
  nothing of the characterizer: `tests/hygiene.py independent` holds measure.py, char.py and liberty.py out of its
  reach and lets it use of ngdeck.py the .spiceinit writer alone (a copy of flow/ whose lib_resim.py imports measure
  fails it: damage/tools/independent_check).  What it takes from elsewhere: the Liberty's own statements (model
  section, temperature and supply of its header and operating conditions, thresholds, table axes, timing types, a
  combinational output's function), the spec's pin roles (clock, complement, data) and the Magic extraction.  Its
  decks read the models by `.lib FILE SECTION` (about 5 s a deck), drive every input by its own PWL source and
  every instance from its own supply, and run with `method=gear reltol=1e-4 trtol=1` and a 200 ps largest step
  (its table entries moved by at most 0.5 % against a 2 ps step, its trials by under 1 ps against a 1 ps step);
  crossings and integrals are taken on ngspice's raw waveforms.  Each entry is held where it is defined:
  - delay and transition of every timing group, at the geometric middle of slew points 4-5 and load points 4-5 of
    the group's table (between grid points: the table's bilinear interpolation is checked with it): the worst of
    the events that share the table (every input edge from rest, every state of the other inputs; a pulse
    generator's cell_rise is the pulse's start, cell_fall its end, over both clock edges, with its other output at
    the middle of its own load axis);
  - internal power of every output, at the same point: an event's supply energy minus 1/2 C Vdd^2 per output
    transition, less the related pin's own energy for that edge, plus the change's share of what the next edge
    that moves nothing costs beyond that pin's own energy (the convention above; the independent sequence follows
    every change with a data edge); the mean over the related pin's events of that output edge.  A table of zeros
    is the convention's and not held (a generator's fall_power and its complement's power).  An input pin's own
    energy: the mean over its edges at rest, at the same slew, every output at its smallest load;
  - capacitance: |charge of the pin's source| / Vdd over its edges that move no output (else all), at slew point 4
    (0.1225 ns), every output at its smallest load;
  - setup, hold and min_pulse_width at the first point of each table (both slews 0.01 ns): one instance runs every
    trial back to back, each first writing the value it does not test (through every clock level; a latch closed on
    it and opened again), on a load of max_capacitance / 32.  A trial passes as the Liberty's are defined above (the
    output ends at its value, its last 50 % crossing within 110 % of the nominal delay, taken 1.5 ns beyond the
    band).  Two trials per entry, at the two ends of the band within the tolerance of the Liberty's value: the lower
    must fail and the upper pass, so the circuit's value lies between them; the record keeps that bracket (an end
    that went the other way leaves it open: a failure).  A hold entry's direction is that of the data edge that
    leaves the captured value (the next data a path launches); a latch's or flip-flop's pulse width is the larger
    of capturing 1 and 0.

  Tolerances, one place (`lib_check.TOLERANCE`): |lib - sim| at most 10 % of |sim| for every kind (a constraint:
  both ends of its bracket); for power also at least 1 fJ, because internal power crosses zero (the kit's
  convention subtracts the load's 1/2 C V^2, so fall_power is near 0 or negative at mid loads: plat_1 Q fall_power
  -0.16 fJ at the check point) and 1 fJ is about 1 % of the cells' switching energy.  Measured on the eight cells
  at tt and ss (`make lib-check` at commit 0b9f073): delays within 4.6 %, transitions within 5.7 %, capacitances
  within 1.7 %, internal power within 9.5 % where it is 10 fJ or more and within 0.8 fJ below, every constraint
  within its band except those below.  What (b) finds and the Liberty does not meet today (listed misses of
  tests/misses.txt):
  - rebank_detff_1/_2 min_pulse_width rise_constraint (a high pulse) at 0.01 ns: 42.25 ps at tt, 80.81 ps at ss,
    while the circuit captures with 38.42 and 73.47 ps (the band's lower end passes; a search of its own put the tt
    value between 36 and 39 ps): the characterizer writes the narrowest passing width plus its final bracket (about
    3 ps at tt), more than 10 % of a width this small;
  - rebank_detff_1 Q fall_power (CLK): 3.13 fJ at tt, 2.83 fJ at ss in the Liberty, 4.53 and 4.02 fJ by (b): the
    share of the next quiet edge depends on which pin moves next (the characterizer's sequence follows a capture of
    0 with a clock edge, (b)'s with a data edge), about 1.3-1.5 fJ on every detff (within 10 % on detff_2, whose
    fall_power is larger).
  The gate's own cases (tests/cases/gates/interp, read by `interp --sims`): a flat-table fixture Liberty against
  records that put the Liberty +10.5 %, -10.5 % (must fail), +9.5 %, -9.5 % (must pass) off for a delay, a
  transition, an internal power, a capacitance and a setup entry, +/-1.05 fJ (fail), +/-0.95 fJ (pass) off a 2 fJ
  power entry where the floor governs, a setup bracket open below and one straddling the tolerance (fail), and an
  entry missing from the record (fail).  Garbled and missing records, an unreadable value and a Liberty that names
  no model section fail (tests/gate_inputs.sh).  The case c-arc-delay-half (tests/arc_delay_half_case.py): its
  patch, which makes the characterizer write every arc delay at half, on a copy of the project; one cell of each
  class characterized by the copy at tt and the copy's own check (b) run on its Liberty: it fails the delays of
  rebank_inv_1, rebank_plat_1 and rebank_detff_1 by -50 to -52 % and passes rebank_dpgen_1, whose pulse edges the
  patch leaves.  Before (b) had a simulation of its own, that copy passed CI: (b) re-simulated through the same
  measure.py, so table and check were halved together.
- (power) `power_check.py`: for each cell whose Liberty gives an input pin an energy of its own (the flip-flops
  and latches), OpenSTA reads the Liberty and reports one instance's internal (+ leakage) power, and
  `measure.activity_energy` simulates the same on the extracted netlist: a 6 ns clock, 53.1 ps edges, 5 fF on
  Q, D idle, D and Q changing at every active edge, and a fixed pseudo-random D (OpenSTA gets the
  simulation's own D/Q changes per period).  Per clock period OpenSTA must be within the power tolerance above
  (10 % of the circuit's figure, at least 1 fJ) of the supply's energy minus 1/2 C V^2 per Q transition, in
  every activity and at every corner (build/libcheck/K/power/C.power.json).  The gate's cases:
  tests/cases/gates/power (10.5 % off either way fails, 9.5 % passes, 1.05 fJ / 0.95 fJ where the floor
  governs, an activity missing fails).  Damaged copy (tests/power_damage.py): every output internal power
  table doubled -> must fail on every cell checked.  The case c-detff-power's own OpenSTA script runs on the tt
  Liberty against the same circuit figures (tests/detff_power_case.py).  Cells whose input pins have no energy
  of their own (inverters, pulse generators: every input edge moves an output) have nothing a tool could add
  twice; the check does not run on them (a skip of the unmet list).  Its circuit figures come from
  measure.py, the characterizer's own code; every power entry is also held by (b), whose simulation is its own.
- (c) `lib_check.py equal` (`flow/committed.py`): committed lib/ file == regenerated build/lib/ file, unified diff
  on failure, at every corner.  Damaged copy (tests/committed_damage.py): the committed file with rebank_plat_1's
  Q-related-to-D cell_rise rows at input slews 0.2823 and 0.6507 ns halved (rows no datasheet reads) -> must fail
  on exactly those two lines.
- (d) a copy with every entry of one kind halved (tests/lib_halved.py: delay, transition, power, capacitance,
  constraint), per kind: (b), on the records it wrote, must fail every cell that has entries of that kind, on an
  entry of that kind off by 40-60 % (lib/K/damage_interp/<cell>/<kind>).

## dont_use: synthesis never picks the pulse family (flow/yosys_map.py, tests/run.sh stage `yosys_map`)

The Liberty says what a flow may use: `rebank_detff_*` is written as `ff(IQ,IQN){clocked_on:"CLK"}`, which Yosys's
dfflibmap takes for `$_DFF_P_`, so without `dont_use` every posedge flop could land on it.  Every cell whose
`lib_class` is `latch`, `flipflop` or `pulsegen` (the pulse family; `yosys_map.PULSE_CLASSES`) must say
`lib_dont_use = true`, and every other cell's Liberty `dont_use` must be what its spec says (the inverters stay
usable).  Yosys 0.69 honours the attribute itself, in dfflibmap and in abc, with no `-dont_use` given; a plat
escapes dfflibmap even without it (PB is in no latch group), the attribute keeps it from the resizer.

- `yosys_map.py dont_use`: the specs and all six lib/rebank__*.lib.
- `yosys_map.py rebank`: Yosys synthesizes tests/cases/yosys_map/flops.v (4 posedge flops, a level latch, no
  logic) against the tt Liberty alone (dfflibmap -map-only: plain dfflibmap stops when no cell can take a flop);
  no Rebank cell may appear, the flops and the latch stay unmapped.
- `yosys_map.py kit+rebank`: the kit's tt Liberty and ours read as ORFS reads LIB_FILES (read_liberty -lib,
  dfflibmap and abc with both -liberty, no LATCH_MAP_FILE); no Rebank cell, every flop and latch on a kit cell.
- Damaged copies (build/yosys_map/damage/, made by the test): every `dont_use : true` line removed -> `dont_use`
  and `rebank` fail (the flops map onto rebank_detff_1); the same with every area halved -> `kit+rebank` fails
  (dfflibmap takes the smallest match: rebank_detff_1 at 30.03 um2 loses to dfxtp_1 at 20.02 today, so without
  the halved areas that case cannot fail until detff meets its area goal).
- About 5 s for the stage.

## Reusable measurements (measure.py), for the side-by-side reports

`tables`, `constraints`, `leakage`, `arc_point` (one arc at one point), `clk_to_q` (every active edge
and Q direction), `setup_hold` (both edges, both data directions, one slew), `activity_energy` (supply,
clock-driver and data-driver energy over 8 cycles with D idle / toggling every active edge / pseudo
random; per clock edge, per captured bit; `clock_rate_factor=2` runs a single-edge flop at twice the
clock rate = the data rate of a double-edge flop).  Each takes a `measure.Cell(name, spec, netlists)`.
