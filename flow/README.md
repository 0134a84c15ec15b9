# flow/: per-cell sign-off scripts

Characterization and Liberty (`char.py`, `measure.py`, `ngdeck.py`, `liberty.py`, `lib_check.py`, `char.mk`) and the synthesis check (`yosys_map.py`: no plain flop or latch maps onto a pulse-family cell) are described in `flow/README-char.md`.
Datasheets, the all-cell abutment array, model/Liberty arcs, the models' specify numbers, models without X and the logic faults (`datasheet.py`, `png.py`, `context.py -rd cells=`, `model_arcs.py`, `model_delays.py`, `model_timing.py`, `model_x.py`, `logic_damage.py`, `inner_cut.py`, `views.mk`) are described in `flow/README-views.md`.

The reports CI writes again in every run (`reports/inv.md`, `pulse.md`, `char_kit.md`: `reports.mk`, `report_inv.py`,
`report_pulse.py`, `report_char.py`; `make reports` copies them to `reports/`) and every other committed output that a
check compares with the run's copy (the Liberty files, the datasheets) are held by one equality, `committed.py`; no
make rule writes such a committed file, so that a check cannot compare the run's copy with itself.

`orfs/rebank_pulse_place.tcl` is not a check: it is the placement hook a block flow uses (docs/using-rebank.md
section 5), stacking each pulse generator with its latches.  `block.mk` (`make block-check`) takes the block of
`block/` through OpenROAD-flow-scripts with the document's own make lines: `orfs/doc_config.py DOC OUT` writes
the make blocks of docs/using-rebank.md, in order, to the fragment `block/config.mk` includes, and
`orfs/block_hooks.py` reads the run's logs for every hook's line; the block is then routed (grt, route, finish) and
signed off on its merged GDS: `orfs/route_drc.py` (the detailed router's violations), `magic_drc.sh` and
`klayout_drc.sh` as for a cell, and LVS by `orfs/block_lvs.sh` (Magic extraction `orfs/block_ext.tcl`, the
power-aware netlist `orfs/block_pwr_netlist.tcl`, netgen, `orfs/block_lvs_verdict.py`); `tests/block_damage.py`
writes the damaged copies these checks must fail (`block/README.md`).

Every gate (a check with a limit: DRC 0 in both engines, the tolerance of the Liberty against its own simulation, CLK->Q at most 1.2x
dfxtp_1, pulse margin > 0) has fixtures just past and just inside its limit in `tests/cases/gates/` (README there),
run through the gate's own code by `tests/gates.sh`.  Every worst, least or greatest value a script picks for a gate, a
page or the Liberty (a datasheet's smallest margin per process corner, the Liberty's worst `when` state and clock edge
per arc, a bench's worst edge, the largest input capacitance, the slower CLK->Q direction, ...) is tested in
`tests/extremes/` on unequal inputs with a known answer, in both orders, through the script's own code; a lint holds
every `min(`/`max(` call here to such a test or to a list of calls that pick no reported value, and a fixed list of
planted min/max swaps (patches applied to a copy of `flow/`) must each fail its test.  What is not met yet is one list, `reports/unmet.md`, written by
`unmet.py` from `docs/product.txt`, the goal keys of the specs (`area_goal_um2`, `clkq_limit`) and a test run's
results.  `deps.sh` installs the Debian packages the flow calls.  Every ngspice run starts in a folder whose
`.spiceinit` (`ngdeck.write_spiceinit`) sets `num_threads=1`: runs go in parallel, one per CPU, never threads inside one.

Every script prints one verdict line (`TAG <cell> ...`) and maybe a few detail lines that start with a tag too.
It exits non-zero on failure. Tool chatter goes to a log file next to the results. Run everything from
the repository root. Everything a script writes goes under `build/`, which is git-ignored.
Tools: magic 8.3.629, netgen 1.5, ngspice-45, KLayout 0.30.8, OpenROAD 26Q2, Yosys 0.69. PDK at `$PDK_ROOT`.
There is no default kit folder: without `$PDK_ROOT` (or without sky130A in it) a script that reads the kit stops
with one line, `<script>: PDK_ROOT is not set ...`, exit 2 (`pdk.py` for the Python scripts, under `klayout -b -r`
and `openroad -python` too; `pdk.sh`, sourced at the top of each `.sh`, `magic.sh` for the Tcl scripts).  `ngdeck.py` and
`liberty.py` look for the kit only when they read it, so `unmet.py`, `cdl_resolve.py` and `margin.py`'s table
modes run without it.  `tests/no_pdk_root.sh` runs every script that names `PDK_ROOT` without it.

Inputs for a cell `C`: `build/gds/C.gds` (top cell `C`), `lef/C.lef`, `cdl/C.cdl`, `tests/cases/C.sp`.
`cdl/C.cdl` is the CDL view netgen and Magic read (committed): `cdl_resolve.py cells/C/C.cdl cells/C/C.spec cdl/C.cdl`
(the rule is in `checks.mk`, `make` runs it) fills each `{name}` of the hand-written CDL from the spec and puts a
header line in front; a CDL without `{name}` needs no spec.  A `{name}` without a value, a brace that is no `{name}`
or a missing spec that is needed: one `cdl_resolve:` line, exit 1, nothing written.
The spec is the source of truth for a cell's port order: its `inputs`, then VGND VNB VPB VPWR, then its `outputs`
(`measure.declared_ports`, the order of the kit's spice netlist), and every view follows it.  The generator refuses
a CDL source whose `.subckt` line differs from it and writes the LEF pins in it; `lvs.sh` checks the CDL view and
the extracted netlists, `port_order.py` the Verilog model (with and without `USE_POWER_PINS`), LEF, Liberty and bench.
Kit cells are read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/` at run time and never copied into the repository.

## Make (flow/checks.mk)

```sh
make -f flow/checks.mk -j8 signoff                     # every cell in cells/*: all checks
make -f flow/checks.mk -j8 signoff-rebank_inv_1        # one cell
make -f flow/checks.mk build/check/rebank_inv_1/lvs.ok # one check
make -f flow/checks.mk -j8 signoff-damage              # planted faults for every cell
make -f flow/checks.mk -j8 signoff-kit                 # extract + simulate sky130_fd_sc_hd__inv_1/2 (comparison)
make -f flow/checks.mk -j8 signoff-selftest            # the whole flow on the kit-inv_1 stand-in
```
- Variables: `CELLS`, `KIT_CELLS`, `SIM_CORNERS` (default `tt ss`), `GDS_DIR`, `LEF_DIR`, `CDL_DIR` (the sources
  `C/C.cdl`, `C/C.spec`), `CDLVIEW_DIR` (the resolved `C.cdl`, default `cdl`), `BENCH_DIR`.
- Stamps are written under `build/check/C/`:
  - `drc_magic.ok`, `drc_klayout.ok`, `ext.ok`, `lvs.ok`, `xor_kit.ok`, `lef.ok`, `pin_access.ok`, `ports.ok`, `sim_<corner>.ok`;
  - `signoff.ok`, which needs all of the above;
  - `damage.ok`, `lvs_damage.ok`, `implant_damage.ok` (planted faults and their twins, below).
- A stamp holds the check's verdict lines. It is written only when the check passes: the output goes to `.tmp` and is then renamed.
- `build/check/C/<check>.ok.log` keeps the output of the last run.
- The rules depend on the real files: the inputs and the script files themselves.
- The file keeps the includer's default goal. It also lists its intermediate files in `.PRECIOUS`, so make does not delete them.
- GDS rule: `build/gds/C.gds` is a plain prerequisite. If the top Makefile has a rule that generates it, make runs that rule first.

## The scripts

| script | usage | verdict | wall time* |
|---|---|---|---|
| `context.py` | `klayout -b -r flow/context.py -rd cell=C [-rd gds=build/gds/C.gds] [-rd out=build/ctx]` → `C_tap.gds` (tap\|C\|tap) and `C_array.gds` (2 rows, each `tap inv_1 C C C inv_1 tap`; row 2 is FS: mirrored about X at y=5.44) | `CONTEXT C OK <width>` | 1.7–1.8 s |
| `magic_drc.sh` (`magic_drc.tcl` via `magic.sh`, judged by `drc_report.py`) | `flow/magic_drc.sh build/ctx/C_tap.gds C_tap LOG` | `MAGIC_DRC <top> <n>` + `MAGIC_DRC_RULE <top> <tiles> <reason>` | 1.0 s each (tap, array) |
| `klayout_drc.sh` (judged by `drc_report.py`) | `flow/klayout_drc.sh GDS TOP OUTDIR` (the make rule runs it on `C_array`) | `KLAYOUT_DRC <top> <n>` + `KLAYOUT_DRC_RULE <top> <n> <rule>` | 2.9–3.3 s |
| `drc_report.py` | `python3 flow/drc_report.py magic LOG TOP` / `klayout LYRDB TOP`: the verdict read from what the engine wrote | the lines above, or `<TAG> <top> ERROR <why>` (exit 2) | – |
| `magic_ext.tcl` (via `magic.sh`) | `CELL=C flow/magic.sh flow/magic_ext.tcl build/ext/C/magic_ext.log MAGIC_EXT`; kit cell: add `KIT=1`; overrides `GDS= REF= OUT=` | `MAGIC_EXT C OK devices= caps= ports=` | 0.4 s (ours); 2.0 s (kit: reads the 4 MB kit GDS) |
| `lvs.sh` (judged by `lvs_verdict.py`) | `flow/lvs.sh C [layout.spice] [schematic.cdl (default cdl/C.cdl)] [outdir] [spec (default cells/C/C.spec)]` | `LVS C PASS\|FAIL <why>` (exit 0, 1 judged, 2 cannot be judged) | 0.03 s |
| `xor_kit.py` | `klayout -b -r flow/xor_kit.py -rd cell=C [-rd gds=...]` | `XOR_KIT C compared=N equal=K skipped=S nearest=<kit cell> xor_area=<um2>` | 1.8 s |
| `lef_check.sh` (+`lef_check.py`) | `flow/lef_check.sh C [lef] [gds] [cdl] [outdir]` | `LEFGDS C PASS\|FAIL ...`, then `LEF C PASS\|FAIL` | 1.9 s (OpenROAD 0.15 s) |
| `pin_access.sh` (+`pin_access.py`) | `flow/pin_access.sh C LEF OUTDIR` (kit cells: the kit LEF) | `PINACCESS_PIN C <pin> <n>`, then `PINACCESS C PASS\|FAIL` (+`PINACCESS_NOAP C inst/pin`) | 0.6–3 s |
| `sim.py` | `python3 flow/sim.py C [tt ss ff ssn40 fs sf] [--bench] [--netlist] [--out]` | `SIM C <corner> PASS\|FAIL tp_..=ps slew_..=ps cin_..=fF` + `build/sim/C/<corner>/result.txt` | 4.8–5.6 s per run; corners run in parallel (tt+ss 5.1 s) |
| `damage.py` | `klayout -b -r flow/damage.py -rd cell=C [-rd gds= -rd lef= -rd out=build/damage/C -rd pins="A Y"]` | `DAMAGE C OK <what>` | 2.2 s; the whole `damage.ok` takes 16 s (serial) |
| `port_order.py` | `python3 flow/port_order.py C [--spec S] [--verilog V] [--lef L] [--libs LIB...] [--bench B]` (defaults: the cell's files, every `lib/rebank__*.lib`); a view it cannot read fails | `PORTS C <view> PASS\|FAIL <why>` for verilog, verilog_pg, lef, liberty, bench, then `PORTS C PASS\|FAIL` | 0.3–0.4 s |
| `standin.py` | test only: `klayout -b -r flow/standin.py -rd kitcell=sky130_fd_sc_hd__inv_1 -rd name=standin_inv_1 -rd out=build/standin` | `STANDIN ... OK` | 2.0 s |
| `magic.sh` | `flow/magic.sh SCRIPT LOG TAG`: runs Magic in batch mode with the sky130A magicrc, prints only `^TAG` lines; **no verdict line = failure** (exit 2) | – | – |

\*Times were measured with load average about 2 on 8 cores, 3 runs each. KLayout needs about 2.4 s just to start (`klayout -b -r /dev/null`), and ngspice spends about 3.5 s parsing the models. From clean, `make -j8 signoff-selftest` takes about 13 s wall. `signoff-kit` (2 cells × tt, ss) takes 7 s. A rerun with nothing changed takes 0.01 s.

### What each check does and what makes it fail
- **context.py**: the width comes from the boundary layer: 235/4, else 81/4 (kit: 236/0, else 81/4), never from the bbox.
  - It fails if the boundary is not (0,0)–(W,2.72), if W is not a multiple of 0.46, if dbu ≠ 0.001, or if the cell's name clashes with a kit cell.
- **magic_drc.sh**: `magic_drc.tcl` does `gds read`, flatten, `box grow c 2um`, `drc style drc(full)`, `drc euclidean on`, `drc check`, `drc catchup`, `drc list count total` (0 on a clean layout), prints the count, a line per reason and an end line; `drc_report.py` judges those lines.
  - It fails (exit 2) on a missing file or cell, an empty layout, a count that is no whole number (never taken as 0), a missing, doubled or garbled count line, or a log without its end line (a run cut short).
  - A lone cell always shows nwell.4/LU.2/LU.3, so the flow checks C_tap and C_array only.
- **klayout_drc.sh**: runs `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1 -rd top_cell=...` and counts the `<item>`s in the lyrdb, per rule.
  - It fails (exit 2) if KLayout exits non-zero, no report was written, or `drc_report.py` cannot read it: no report database, another cell, no `<items>` section, an item without category.
  - Pass absolute paths: the deck resolves a relative `report=` against the GDS folder. The wrapper does this for you.
  - KLayout exits 0 even when it cannot write the report.
- **klayout_feol.sh**: the kit's other deck, `sky130A.lydrc`, has the implant enclosure of diffusion (n/psdm.5a) and
  the other front-end rules that `sky130A_mr.drc` lacks, in a group its own text switches off (`FEOL = false`; no
  `-rd` option reaches it).  `kit_feol_deck.py` writes the deck's text from the kit's file at every run with the
  front-end group on and the back-end and grid groups off (the mr deck checks those); each switch line must be
  there exactly once, else it stops (a kit this flow was not written for).  Run on C_tap and C_array
  (`drc_feol.ok`), judged by `drc_report.py` as above.
- **magic_ext.tcl**: see the conventions below.
  - After extraction it checks that the `.subckt` line of both netlists is exactly the CDL's port list, and that at least one device was extracted.
- **lvs.sh**: `lvs_verdict.py` passes it only if the report is whole (its last `Final result:` line is followed by the
  closing `.` netgen writes after a clean comparison), that line is `Circuits match uniquely.`, the report has no
  `Property errors` (W or L outside the setup's tolerance), and the `.subckt` line of both netlists lists the ports
  in the cell's declared order (netgen pairs top-level pins by name and never compares their order).  A missing
  file, a spec without inputs/outputs or a report cut short: exit 2.
  - It resolves nothing: a schematic that still holds a `{name}` (the hand-written `cells/C/C.cdl`; netgen would only report
    "match uniquely with property errors ... (unresolved expression)") is refused before netgen runs, with one line
    `LVS C FAIL <file>:<line>: unresolved {name} (use the resolved view ...)` (`tests/cases/bad_cdl/lvs_unresolved`).
- **xor_kit.py**: layers 65/20, 65/44, 66/20, 67/20, 68/20, flattened and merged.
  - C is compared with every kit cell whose boundary has the same W×H, in all 4 box-preserving orientations (R0, MX, MY, R180), so a mirrored copy is caught too.
  - Nothing compared (no kit cell has that size) is an error (exit 2), as is a GDS it cannot read; exit 1 means equal.
  - It only rules out exact copies. A copy with one changed shape would not count as "equal", so read `nearest=`/`xor_area=` for near-copies.
- **lef_check**:
  - (a) OpenROAD `read_lef` of the kit `nom.tlef` and then `lef/C.lef`. Any `[WARNING`/`[ERROR` line fails the check, and the master must then exist with SITE unithd.
  - (b) `lef_check.py` parses the LEF with its own reader. It checks:
    - SITE unithd, and that SIZE equals the GDS boundary;
    - every pin RECT on li1/mcon/met1/nwell lies inside the merged 67/20, 67/44, 68/20, 64/20 shapes (pwell RECTs are not checked, because no pwell is drawn; any other layer fails);
    - every li1/met1 pin RECT lies on the net (li1–mcon–met1 connectivity) that carries the GDS label of the same name;
    - every li1, mcon and met1 shape of the GDS lies under a PIN port RECT or an OBS RECT of the same layer (GDS
      inside LEF: a conductor left out of the abstract is one a block router draws over, an mcon left out one it
      puts its own via cut against: a trial block got ct.1_b where a router via abutted a generator's mcon);
    - the LEF pins equal the ports of the CDL view `cdl/C.cdl` (a CDL that cannot be read fails).
  - Which way the writer goes (`crates/rebank/src/lef.rs`): a signal pin holds every li1, mcon **and met1** shape
    of its net, as the kit's pins do in the LEF ORFS routes sky130hd with (`platforms/sky130hd/lef/
    sky130_fd_sc_hd_merged.lef`: dfrtp_1's RESET_B is met1 and mcon; the kit's own `libs.ref` LEF has no mcon);
    every other li1/mcon/met1 shape (inner nets, the li1 rails and their mcons, supply met1 off the rails) is OBS.
    A router may land on a pin's met1, and never draws over a cell's metal nor cuts beside its mcons.
- **pin_access** (`openroad -python`): the cell alone in a small design (two unithd rows, `make_tracks` from the
  kit's tech LEF: li1 x = 0.23 + 0.46k, met1 y = 0.17 + 0.34k, as ORFS sky130hd), eight instances (N, FN, FS, S,
  each at two x offsets), and the detailed router's `pin_access` on met1-met5.  Every signal pin needs an access
  point: the router otherwise stops a block with `DRT-0073 No access point`.  The counts are summed over the
  design's unique instances (the kit's inv_1 gets A 64, Y 24; dlxtp_1 and dfxtp_1 at least 12 per pin).
  - Damage `pincover`: an OBS met1 RECT over the first signal pin, whose own met1 goes to OBS too (a router lands
    on a pin's met1 whatever OBS lies on it): the pin must have no access point.
  - What the router asks of an access point on a li1 pin, measured with a probe cell (one li1 pin square on the
    tracks, met1 OBS walls moved 5 nm at a time): the mcon with its L1M1_PR landing (0.29 x 0.23 um) clear of
    all met1 by 0.14, and a met1 wire 0.14 wide from the point, reaching 0.49 um east, west, north or south,
    clear of other metal by 0.14 (east: a wall 0.63 um from the point passes, 0.625 fails; north the same; a
    bar 0.14 beside the wire passes, 0.12 fails).  One free direction is enough; with all four walled in, the
    pin has none.  The generator keeps that for every pin (`rules::template::ACCESS_ESCAPE`, the routing model
    and `check::pin_access`).
  - OpenROAD pitfalls: a design with top-level ports crashes `pin_access` until they are placed (the check has
    none); `Design.evalTclString` does not raise DRT-0073 (the script reads the Tcl `catch` result); the nested
    vectors of `dbMPin.getPinAccess` are not wrapped for Python or Tcl (counts come from `dbBlock.getAccessPoints`).
- **sim.py**: see the bench convention below.
- **damage.py / `damage.ok`**:
  - spacing fault: li1 grown to 0.10 µm from another shape. It must be reported as `li.3`/`met1.2` by Magic (in C_tap) and as `li.3`/`m1.2` by the KLayout deck. Exit 1, not an error.
  - the only licon of a poly net removed, and labels A↔Y swapped: netgen must run and report a mismatch.
  - a LEF pin RECT moved 0.2 µm: LEFGDS must report "not inside".
  - one OBS RECT dropped (met1 if the cell has met1 OBS, else li1; one that no other RECT covers): LEFGDS must
    report "under no PIN or OBS RECT".
  - On the stand-in all five faults are caught by all checks; `xor_kit` also catches the stand-in itself as a copy of inv_1 (`xor_kit_caught.ok`: exit 1 with `equal_to=` inv_1; an error is no catch).
  - Run once outside the tests: a rewired gate → mismatch; a LEF with a pin rect on the other net → `is on net Y`; a renamed LEF pin → fails; the kit's LEF header → OpenROAD warning, FAIL; a wrong FUNCTION in a bench → logic errors, FAIL; a bench `.meas` that cannot be met → FAIL.
- **`lvs_damage.ok`** (`tests/lvs_damage.py`, every cell, every run): LVS alone, against the cell's own extraction,
  on copies of the CDL view.  The first device's W, then its L, moved up and down by 1.05 x the tolerance of the
  netgen setup the cell's LVS read (its netgen log names the file; the setup's block for the device's model gives
  `tolerance {w ..} {l ..}` and whether parallel devices merge with W added, in which case the change is sized on
  the merged W that netgen compares): each must fail with a property error; by 0.95 x: each must pass.  The first
  input and first output exchanged in the `.subckt` line: must fail on the port order; the line in the declared
  order: must pass.  Each run must read the setup the tolerance came from.
- **`implant_damage.ok`** (`tests/implant_damage.py`): psdm's lower edge raised so that it encloses the pfet
  diffusion by 0.120 um, one grid step inside n/psdm.5a (0.125): Magic between taps, the KLayout deck on the cell
  or the front-end rules of `sky130A.lydrc` between taps must name an implant rule (only the last has it: n/psdm.5a
  on every cell); at 0.125 exactly all three must pass.

## GDS conventions Magic needs to extract the ports (checked on the stand-in)

With the sky130A magicrc, Magic reads **text on the `/5` purposes (67/5, 68/5, 64/5, 64/59) as plain text labels, not ports**. Only pin shapes on xx/16 (67/16, 68/16, 64/16, 122/16) make ports. Our GDS has no pin shapes, so a plain `extract` gives `.subckt C` with **no ports at all**.
`magic_ext.tcl` runs `readspice <file holding the CDL's .subckt line>` after `load`. That turns every label whose text matches a CDL port name into a port, in the CDL's order (`A VGND VNB VPB VPWR Y`). The same step also fixes the GDS port order (`VNB VPB VGND VPWR A Y` for the kit GDS).
For this to give the right nets, the GDS must have:
- **Signal pins**: a text on **67/5** whose position lies on the pin's **li1 (67/20)** shape. One text is enough; more texts with the same name are fine (the kit has two Y texts).
  - A text off its shape (tested: A moved to empty space) names nothing. The gate net then comes out as `a_64_199#`, and LVS fails.
  - A signal text on 68/5 over li1 also names nothing.
- **VPWR / VGND**: a text on **68/5** on the met1 rail, e.g. at (0.23, 2.72) and (0.23, 0) like the kit. A text on 67/5 on the li1 rail underneath also worked.
- **VPB**: a text on **64/5** inside the **nwell (64/20)**, e.g. (0.23, 2.72).
  - If it is missing, or moved out of the nwell, the PMOS body becomes `w_n38_261#`. The port check or LVS then fails.
- **VNB**: a text on **64/59** (SUBTXT). Magic attaches it to the substrate/pwell.
  - If it is missing, the NMOS body becomes `VSUBS` and the VNB port is absent. The port check and LVS fail.
  - Caveat: even a 64/59 text placed inside the nwell still named the substrate VNB and passed. Magic's pwell generation grows around the text, so the position of the VNB text is not really checked; put it at (0.23, 0) like the kit.
- Boundary 235/4 (and 81/4) at (0,0)–(W,2.72). The port and label positions are otherwise free.
- Every label named like a CDL port must exist. The port check in `magic_ext.tcl` fails when a port is missing.

## Bench convention (tests/cases/C.sp, run by flow/sim.py)

A bench is a SPICE fragment: the DUT instance with positional ports in CDL order, the load, and `*@` directives:
```
*@ INPUTS A
*@ OUTPUTS Y
*@ FUNCTION Y = !A                        # ! ~ & | ^ ( ), names are nets; one line per output
*@ STIMULUS walk period=2n slew=50p       # runner-made PWL sources V_<in>, 20-80 % slew
*@ EXPECT <time> <net> <0|1>              # extra checks for hand-made stimuli (sequential cells)
X1 A VGND VGND VPWR VPWR Y rebank_inv_1
CL Y 0 5f
```
- `walk` drives the inputs along an Euler circuit of the input hypercube. Every single-input change, from every input state and in both directions, happens once: n·2ⁿ edges (inverter: A 0→1→0; nand2: 8).
- Just before each next edge of the walk, every input must be within 10 % of the rail the walk drives it to, and every output within 10 % of the rail its FUNCTION predicts.
- At each EXPECT time, its net must be within 10 % of the rail it names, and every input within 10 % of either rail (a hand-made stimulus states its levels nowhere else).
- The limit has fixtures just past it (10.5 % of the supply off a rail, output low and high, input low and high) that must fail and twins just inside (9.5 %) that must pass, and copies of `flow/` with a deliberate bug in the levels must break one of those verdicts (`tests/cases/gates/sim_levels/`, run by `make test`).
- For every edge that changes an output, the runner adds `.meas` lines:
  - the 50 % delay `tp_<in>_<out>_<rise|fall>`;
  - the 20–80 % output slew `slew_<out>_<rise|fall>` (the kit Liberty also uses 20/80).
- `cin_<in>` = |∫I(V_in)| / vdd over each edge of that input, averaged over the edges. It includes the Miller charge of the switching output.
- `result.txt` keeps the worst case over all edges of an arc, together with corner, lib, temp, vdd, model file, netlist, bench, logic_checks, wall_s and status.
- FAIL if:
  - any `.meas` has no value (ngspice exits 0 and only prints `failed`);
  - any logic sample is wrong;
  - ngspice prints an `Error`;
  - the bench has no FUNCTION/EXPECT (a bench that checks nothing is refused).
- Corners use the **combined** model set (`libs.tech/combined/sky130.lib.spice`):
  - `tt` 27 °C 1.80 V; `ss` 125 °C 1.60 V; `ff` −40 °C 1.95 V; `ssn40` (ss) −40 °C 1.60 V; `fs`/`sf` 27 °C 1.80 V.
  - `.spiceinit` is copied from `libs.tech/combined/spinit`.
  - The model file's section already sets MC_MM_SWITCH=0.
  - Each deck holds the corner's section as its own `.param`/`.include` lines (`ngdeck.model_section`), not a
    `.lib` line: the same models, loaded in 0.25 s instead of 6.2 s (flow/README-char.md).

All four inverter benches are identical except for the cell name: A driven 0→1→0, 50 ps slew, 2 ns steps, 5 fF on Y, VNB=VGND, VPB=VPWR.
Kit comparison, extracted from the kit GDS with our script (pex netlist, combined models):

| cell | corner | tp fall / rise (ps) | slew fall / rise (ps) | Cin A (fF) |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt | 43.6 / 76.6 | 29.7 / 67.3 | 2.43 |
| sky130_fd_sc_hd__inv_1 | ss | 60.0 / 96.9 | 43.9 / 90.3 | 2.40 |
| sky130_fd_sc_hd__inv_2 | tt | 32.6 / 54.5 | 20.4 / 37.4 | 4.70 |
| sky130_fd_sc_hd__inv_2 | ss | 44.5 / 67.0 | 25.7 / 49.5 | 4.65 |

Compared with the kit's tt_025C_1v80 Liberty for inv_1 at 53 ps input slew and 5 fF (read by linear interpolation):
- Liberty: fall 46.0 ps, rise 64.7 ps; fall slew 30.9 ps, rise slew 51.8 ps; A capacitance 2.30 fF.
- Our falling edges and Cin agree.
- Our rising edges are slower: delay +18 %, slew +30 %. The `libs.tech/ngspice` model set gave 71.6 / 59.4 ps for the rise.
- Compare our cells only with kit cells simulated the same way, never with the Liberty (see also the workplace notes, shared/notes/models.md).

## Pitfalls found (beyond the shared notes)
1. **Labels on xx/5 give no ports in Magic.** See above; `readspice` fixes it, and `magic_ext.tcl` checks the resulting port list.
2. **The KLayout deck and relative paths.** `report=` is resolved against the input GDS's folder. KLayout then exits 0 after "Unable to open file", so the wrapper checks that the report exists.
3. **Make deletes the intermediate stamps/GDS** unless they are listed in `.PRECIOUS`, and `.PRECIOUS` only matches the **exact** target patterns of the rules; a generic `%.ok` does not match.
4. **Make pattern rules:** only the first `%` of a prerequisite is replaced, so `cells/%/%.cdl` needs `.SECONDEXPANSION` and `$$*`. A pattern rule with several targets is a grouped rule, so each sim corner needs its own rule (made with `eval`).
5. **The kit LEF header's `NOWIREEXTENSIONATPIN ON`** makes OpenROAD print `[WARNING ODB-0220] ... LEFPARS-2008`. Our LEF check counts any warning as a failure, so the generator must not write that line.
6. **Magic batch mode:** a Tcl error, or a `gds read` of a missing file, does not stop Magic, and it exits 0. Loading a missing cell creates an empty one, which is DRC-clean. The scripts therefore check for the file and the cell, the scripts are wrapped in `catch`, and `magic.sh` treats "no verdict line" as a failure.
7. **Magic's DRC totals differ.** `drc list count total` (for example 6) is not the sum of the boxes in `drc listall why` (13). The verdict uses the count; the rule lines list the boxes.
8. **Context coverage:** C_array covers R0 and FS abutment (C next to C, and next to kit inv_1/tap). It does not cover a cell abutting its own mirror image (FN/S orientations, which placers may also use for SYMMETRY X Y). Add that case if the placer is allowed to use it.
9. A LEF `POLYGON`/`PATH` in a PIN is reported as unsupported by the hand parser (FAIL), not silently skipped.
10. If an input is missing (for example no `build/gds/C.gds` yet), make only says `No rule to make target 'build/check/C/signoff.ok'`, because a pattern rule with a missing prerequisite does not apply. Check the inputs first. checks.mk deliberately has no rule for `build/gds/%.gds`, so that it does not clash with the generator rule in the top Makefile.
11. **Magic writes the parasitic capacitors in a different order on every run** (same values; checked on 5 runs of
    rebank_inv_1 and 6 of the kit inv_2; device lines were stable), and ngspice's results move in the 4th
    significant digit with the element order, so a clean clone's Liberty differed from the committed one
    (`lib/*/equal` failed: 2-8 changed lines per file).  `magic_ext.tcl` sorts the C lines of the `.pex.spice`
    and renumbers them: five extractions then gave identical bytes.
