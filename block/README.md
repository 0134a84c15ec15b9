# block/: a Rebank block through OpenROAD-flow-scripts

`rebank_regfile`, a 4-word x 4-bit pulse-latch register file that uses every Rebank cell, kept the way
OpenROAD-flow-scripts (`$FLOW_HOME`, platform `sky130hd`) keeps a design: sources and a `config.mk`, no copy of
the flow.  It is the block of `docs/using-rebank.md`, configured with that document's own make lines.

| file | what |
|---|---|
| `rebank_regfile.v` | the design: write data in `rebank_detff_1/_2`, write bus driven by `rebank_inv_2`, a kit `dlclkp_1` per word feeding its generators (word 0: `rebank_dpgen_2` with 4 `rebank_plat_2`; word 1: `rebank_dpgen_2` with 4 `rebank_plat_1`; words 2, 3: two `rebank_dpgen_1` with 2 `rebank_plat_1` each), a synthesized read mux, `rebank_inv_1` on `rdata`.  The Rebank cells are instantiated by hand (34) |
| `constraint.sdc` | 10 ns clock `wclk` on `clk`, 2 ns input and output delays, a generated clock on each generator's P (docs section 6) |
| `config.mk` | the design's lines, and `include $(DOC_CONFIG)`: the make blocks of `docs/using-rebank.md` (sections 2-5) |
| `pre_floorplan.tcl` `pre_pdn.tcl` `post_pdn.tcl` `pre_cts.tcl` `post_cts.tcl` | the hooks of docs section 3 (set or lift `dont_touch` on `ref_name =~ rebank_*`; `post_cts.tcl` runs `global_connect` first) |
| `rebank_cells.tcl` | what the hooks share: the selection, and each hook's log line |

## Run

`make block-check` (flow/block.mk) writes the document's make blocks to `build/block/doc_config.mk`
(`flow/orfs/doc_config.py`: every fenced make block, in order, the indented one of section 5 too; a line that make
would read otherwise than it shows is refused), starts an empty run folder `build/block/run` (ORFS's `WORK_HOME`)
and runs ORFS's `synth floorplan place` (place on one thread: global placement of a block this small is many times
slower with several threads on a busy host, `shared/notes/block-flow.md` section 3) and `cts`, with `REBANK` this
checkout (`lef/`, `lib/`, `build/gds/`, `flow/orfs/`); then `flow/orfs/block_hooks.py` reads the logs
(`build/check/block/hooks.ok`).  `config.mk` stops with one line if `DOC_CONFIG` names no file.  The later stages
run by hand in the same folder:

```sh
cd build/block/run
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$R/block/config.mk DOC_CONFIG=$R/build/block/doc_config.mk REBANK=$R \
  WORK_HOME=$PWD grt route finish          # R: the checkout
```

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
