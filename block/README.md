# block/: a Rebank block through OpenROAD-flow-scripts

`rebank_regfile`, a 4-word x 4-bit pulse-latch register file that uses every Rebank cell, kept the way
OpenROAD-flow-scripts (`$FLOW_HOME`, platform `sky130hd`) keeps a design: sources and a `config.mk`, no copy of
the flow.  It is the block of `docs/using-rebank.md`, configured with that document's own make lines.

| file | what |
|---|---|
| `rebank_regfile.v` | the design: write data in `rebank_detff_1/_2`, write bus driven by `rebank_inv_2`, a kit `dlclkp_1` per word feeding its generators (word 0: `rebank_dpgen_2` with 4 `rebank_plat_2`; word 1: `rebank_dpgen_2` with 4 `rebank_plat_1`; words 2, 3: two `rebank_dpgen_1` with 2 `rebank_plat_1` each), a synthesized read mux, `rebank_inv_1` on `rdata`.  The Rebank cells are instantiated by hand (34) |
| `constraint.sdc` | 10 ns clock `wclk` on `clk`, 2 ns input and output delays, a generated clock on each generator's P (docs section 6) |
| `rebank_regfile.spec` | the constraints the block is stated to run with, as values: that clock, those delays, the generated clocks (`-edges {1 1 2}` on P, source CLK, master `wclk`), clocks propagated from CTS on, every derate 1.0, no design-rule limit or other constraint in the SDC, and the one corner: the kit's tt Liberty and `lib/rebank__tt_027C_1v80.lib`, the platform's `setRC.tcl`, OpenRCX's `rcx_patterns.rules`.  ORFS does not read it |
| `config.mk` | the design's lines, and `include $(DOC_CONFIG)`: the make blocks of `docs/using-rebank.md` (sections 2-5) |
| `pre_floorplan.tcl` `pre_pdn.tcl` `post_pdn.tcl` `pre_cts.tcl` `post_cts.tcl` | the hooks of docs section 3 (set or lift `dont_touch` on `ref_name =~ rebank_*`; `post_cts.tcl` runs `global_connect` first) |
| `rebank_cells.tcl` | what the hooks share: the selection, and each hook's log line |

## Run

`make block-check` (flow/block.mk) writes the document's make blocks to `build/block/doc_config.mk`
(`flow/orfs/doc_config.py`: every fenced make block, in order, the indented one of section 5 too; a line that make
would read otherwise than it shows is refused), starts an empty run folder `build/block/run` (ORFS's `WORK_HOME`)
and runs ORFS's `synth floorplan place` (place on one thread: global placement of a block this small is many times
slower with several threads on a busy host, `shared/notes/block-flow.md` section 3) and `cts`, with `REBANK` this
checkout (`lef/`, `lib/`, `build/gds/`, `flow/orfs/`); then `grt route finish` in the same folder, on every CPU
(`6_final.gds`, `6_final.odb`, `6_final.def`).  `config.mk` stops with one line if `DOC_CONFIG` names no file.
ORFS's make runs without this make's flags (it is not safe under `-j`).

## What is checked

Each stamp in `build/check/block/` exists only if its check passed; `<stamp>.log` beside it holds what the check
printed, also when it failed.  The sign-off is that of docs/using-rebank.md section 7, on the merged GDS.

| stamp | check | passes when |
|---|---|---|
| `hooks.ok` | `flow/orfs/block_hooks.py` on the logs (below) | every hook printed its line once, with the block's 34 Rebank instances |
| `constraints.ok` | `flow/orfs/block_constraints.py` on the run's results and logs (after finish) and `6_final.v` | every SDC in the results and every SDC a step's log reads or writes, each statement as write_sdc wrote it, holds `rebank_regfile.spec`'s values to write_sdc's resolution (0.00005 ns): the one clock, its period and port, the input delay of every input but `clk` and the output delay of every output (min and max, rise and fall), one generated clock on the P of every `rebank_dpgen_*` instance, propagation from step 4 on, derates, no limit or other constraint; each OpenROAD step's log reads the spec's Liberties and no other and sources its RC script, Yosys reads those Liberties, and OpenRCX reads its rules.  The design's own SDC (Tcl) is held as the synth step restates it (`1_synth.sdc`); ORFS's `updated_clks.sdc` (a suggested period, read by no step) is not held.  Not held either: layer or wire RC set by a hook rather than the RC script (the hooks set none; a derate or limit a hook sets is in the SDCs write_sdc writes after it) |
| `route_drc.ok` | `flow/orfs/route_drc.py` on ORFS's `reports/.../5_route_drc.rpt` and `logs/.../5_2_route.log` | the router finished and left 0 violations; report and log agree; a missing report is an error, never a 0 |
| `drc_magic.ok` | `flow/magic_drc.sh` (Magic `drc(full)`, flattened) on `6_final.gds`, top `rebank_regfile` | 0 |
| `drc_klayout.ok` | `flow/klayout_drc.sh` (the kit's deck, `feol beol offgrid`) on the same | 0 |
| `lvs.ok` | `flow/orfs/block_pwr_netlist.tcl` (OpenROAD: the liberties, `6_final.odb`, `write_verilog -include_pwr_gnd`), then `flow/orfs/block_lvs.sh`: Magic extracts `6_final.gds` (`flow/orfs/block_ext.tcl`, in a folder of its own), netgen compares it with the kit's spice netlist, `cdl/rebank_*.cdl` and that netlist, with the kit's `sky130A_setup.tcl` | the last `Final result:` is `Circuits match uniquely.`, no property errors (the cells' judgement, `flow/lvs_verdict.py`), and every Rebank cell of the block was compared at transistor level (`flow/orfs/block_lvs_verdict.py`) |
| `damage_spacing.ok` | `tests/block_damage.py` writes a copy of `6_final.gds` in which one Rebank cell's definition (`rebank_inv_1`, the first where a place is found) has a new li1 box one grid step (0.005 um) under the kit's li.3 (values read from the kit's KLayout deck), as wide and large as li.1 and li.6 ask; both DRC engines run on it | Magic and KLayout each exit 1 naming li.3 (`CAUGHT rebank_regfile spacing by magic_drc`, `... by klayout_drc`) |
| `damage_netcut.ok` | `tests/block_damage.py` writes a copy without the longest routed met2 segment (a path of the top cell, from the DEF) of a net that reaches a Rebank pin; `block_lvs.sh` on it | netgen ran and found the netlists different (exit 1, `Netlists do not match.`): `CAUGHT rebank_regfile netcut by lvs` |

A damaged copy is judged only after the clean block passed the same check.  Where the runs leave their files:

| what | where |
|---|---|
| ORFS synth..cts, grt..finish | `build/block/run.log`, `build/block/route.log`; ORFS's own `build/block/run/{logs,reports,results}/sky130hd/rebank_regfile/base/` |
| Magic DRC, KLayout DRC | `build/block/signoff/magic_drc.log`, `build/block/signoff/klayout_drc/rebank_regfile.{lyrdb,klayout_drc.log}` |
| power-aware netlist | `build/block/signoff/rebank_regfile_pwr.v` (`.log`: OpenROAD) |
| extraction, LVS | `build/block/signoff/lvs/ext/` (`rebank_regfile.spice`, `magic_ext.log`), `build/block/signoff/lvs/rebank_regfile.lvs.out` (netgen's report), `netgen.log`, `lvs.tcl` |
| damaged copies | `build/block/damage/{spacing,netcut}.gds`, what each check printed on them (`spacing_magic.txt`, `spacing_klayout.txt`, `netcut_lvs.txt`) and their run folders |

## What the logs show

Each hook prints one line, in `logs/sky130hd/rebank_regfile/base/2_1_floorplan.log` (pre_floorplan),
`2_4_floorplan_pdn.log` (pre_pdn, post_pdn) and `4_1_cts.log` (pre_cts, post_cts):

```
REBANK_HOOK pre_floorplan dont_touch=34 cells
REBANK_HOOK pre_pdn dont_touch=0 cells
REBANK_HOOK post_pdn dont_touch=34 cells
REBANK_HOOK pre_cts dont_touch=0 cells
REBANK_HOOK post_cts dont_touch=34 cells unpowered=0
```

`dont_touch` counts the block's instances that are dont_touch after the hook; `unpowered` the supply pins on no net
(must be 0).  The placement hook of docs section 5 prints one `REBANK_PULSE_PLACE` line per generator in
`3_3_place_gp.log`.
