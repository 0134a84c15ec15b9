# flow/block.mk -- the block of block/ through OpenROAD-flow-scripts, configured with docs/using-rebank.md's own
# make lines, routed, and signed off on its merged GDS (included by the Makefile).
#
#   make block-check   every stamp below (each exists only if its check passed; flow/checks.mk's `run`):
#     build/check/block/hooks.ok         the block through synth, floorplan, place and cts (every hook and setting
#                                        of the document's make blocks acts by then), every hook seen to run with
#                                        the Rebank instances it must hold (flow/orfs/block_hooks.py)
#     build/check/block/constraints.ok   (after grt, route and finish below) every SDC the run wrote or read, each
#                                        step's Liberties and RC, and OpenRCX's rules, held to the block's spec
#                                        block/rebank_regfile.spec: clock, input and output delays, a generated
#                                        clock on each generator's P, derate, limits, corner (flow/orfs/
#                                        block_constraints.py)
#     build/check/block/route_drc.ok     then grt, route and finish in the same run folder (6_final.gds, .odb,
#                                        .def); the detailed router left 0 violations (flow/orfs/route_drc.py: its
#                                        5_route_drc.rpt and 5_2_route.log; a missing report is no verdict)
#     build/check/block/drc_magic.ok     Magic drc(full) on 6_final.gds, top rebank_regfile: 0 (flow/magic_drc.sh)
#     build/check/block/drc_klayout.ok   the kit's KLayout deck on it (feol, beol, offgrid): 0 (flow/klayout_drc.sh)
#     build/check/block/lvs.ok           6_final.gds extracted by Magic against the power-aware netlist of
#                                        6_final.odb (write_verilog -include_pwr_gnd), with the kit's spice netlist
#                                        and cdl/rebank_*.cdl, in netgen with the kit's setup: circuits match
#                                        uniquely, every Rebank cell compared at transistor level (flow/orfs/
#                                        block_pwr_netlist.tcl, block_lvs.sh, block_ext.tcl, block_lvs_verdict.py)
#     build/check/block/damage_spacing.ok  a copy of 6_final.gds with a li1 box one grid step under li.3 in one
#                                        Rebank cell's definition (tests/block_damage.py): Magic and KLayout must
#                                        each fail it naming that rule (`CAUGHT rebank_regfile spacing by ...`)
#     build/check/block/damage_netcut.ok a copy with one routed met2 segment of a Rebank net removed from the top
#                                        cell: LVS must report a mismatch (`CAUGHT rebank_regfile netcut by lvs`)
#   Logs: build/block/run.log (synth..cts), build/block/route.log (grt route finish), ORFS's own under
#   build/block/run/{logs,reports}; build/block/signoff/ (the sign-off runs), build/block/damage/ (the copies and
#   their checks); build/check/block/<stamp>.log (what each check printed, also when it failed).
#
# The document's make blocks become build/block/doc_config.mk (flow/orfs/doc_config.py, which refuses a line that
# make would read otherwise than it shows); block/config.mk includes that file, with REBANK this checkout.  A run
# starts in an empty build/block/run (WORK_HOME): ORFS's own dependencies never mix two runs.  ORFS's make runs
# alone, without this make's flags (-j: its rules for 2_floorplan.sdc miss a file another rule writes as a side
# effect, so it stops under -j2; -k, the variables of the command line); place runs on one thread (global
# placement of a small block is many times slower on several: shared/notes/block-flow.md, section 3), grt, route
# and finish on all (pin access and detailed routing gain from threads).  A damaged copy is judged only after the
# clean block passed the same check (else a catch would prove nothing).
BLOCK_DESIGN  := rebank_regfile
BLOCK_RUN     := build/block/run
BLOCK_DOC_MK  := build/block/doc_config.mk
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_LOGS    := $(BLOCK_RUN)/logs/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_SPEC    := block/$(BLOCK_DESIGN).spec
BLOCK_SDC     := block/constraint.sdc
# what ORFS reads (the spec is read by the constraints check alone, the README by no tool)
BLOCK_INPUTS  := $(filter-out $(BLOCK_SPEC) block/README.md,$(wildcard block/*)) $(BLOCK_DOC_MK) $(foreach c,$(CELLS),lef/$(c).lef build/gds/$(c).gds) \
                 $(wildcard lib/rebank__*.lib) flow/orfs/rebank_pulse_place.tcl
BLOCK_REPORTS := $(BLOCK_RUN)/reports/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_FINAL   := $(addprefix $(BLOCK_RESULTS)/6_final.,gds odb def v)
BLOCK_GDS     := $(BLOCK_RESULTS)/6_final.gds
BLOCK_SIGNOFF := build/block/signoff
BLOCK_DAMAGE  := build/block/damage
BLOCK_PWR_V   := $(BLOCK_SIGNOFF)/$(BLOCK_DESIGN)_pwr.v
# the liberties of the run (the platform's, as ORFS reads it, and the document's ADDITIONAL_LIBS)
BLOCK_LIBS    := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib lib/rebank__tt_027C_1v80.lib
BLOCK_CDLS    := $(foreach c,$(CELLS),$(CDLVIEW_DIR)/$(c).cdl)
BLOCK_LVS_CODE := flow/orfs/block_pwr_netlist.tcl flow/orfs/block_lvs.sh flow/orfs/block_ext.tcl \
                  flow/orfs/block_lvs_verdict.py $(FLOW)/lvs_verdict.py $(FLOW)/magic.sh
ORFS_BLOCK     = TMPDIR=/tmp MAKEFLAGS= $(MAKE) --no-print-directory -C $(BLOCK_RUN) -f $(FLOW_HOME)/Makefile \
                 DESIGN_CONFIG=$(CURDIR)/block/config.mk DOC_CONFIG=$(CURDIR)/$(BLOCK_DOC_MK) REBANK=$(CURDIR) \
                 WORK_HOME=$(CURDIR)/$(BLOCK_RUN)

.PHONY: block-check

$(BLOCK_DOC_MK): docs/using-rebank.md flow/orfs/doc_config.py
	@mkdir -p $(@D); python3 flow/orfs/doc_config.py $< $@

$(BLOCK_RESULTS)/4_cts.odb: $(BLOCK_INPUTS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME '$(FLOW_HOME)' holds no OpenROAD-flow-scripts Makefile" >&2; exit 1; }
	rm -rf $(BLOCK_RUN) && mkdir -p $(BLOCK_RUN)
	+$(ORFS_BLOCK) NUM_CORES=1 synth floorplan place > $(BLOCK_RUN).log 2>&1 \
	  && $(ORFS_BLOCK) NUM_CORES=$(shell nproc) cts >> $(BLOCK_RUN).log 2>&1 \
	  || { grep -m3 -E '\[ERROR|Error|error:' $(BLOCK_RUN).log >&2; echo "block: OpenROAD-flow-scripts failed, see $(BLOCK_RUN).log" >&2; exit 1; }

$(CHK)/block/hooks.ok: $(BLOCK_RESULTS)/4_cts.odb flow/orfs/block_hooks.py
	$(call run,python3 flow/orfs/block_hooks.py $(BLOCK_LOGS) $(BLOCK_RESULTS)/1_2_yosys.v)

# ---- routed and merged: grt, route, finish in the run folder of cts ------------------------------------------
$(BLOCK_FINAL) &: $(BLOCK_RESULTS)/4_cts.odb
	+$(ORFS_BLOCK) NUM_CORES=$(shell nproc) grt route finish > build/block/route.log 2>&1 \
	  || { grep -m3 -E '\[ERROR|Error|error:' build/block/route.log >&2; echo "block: OpenROAD-flow-scripts grt/route/finish failed, see build/block/route.log" >&2; exit 1; }
	@for f in $(BLOCK_FINAL); do test -s $$f || { echo "block: OpenROAD-flow-scripts wrote no $$f, see build/block/route.log" >&2; exit 1; }; done

# ---- the constraints the run held: its SDCs (as write_sdc wrote them), Liberties, RC, extraction rules -------------
$(CHK)/block/constraints.ok: $(BLOCK_FINAL) $(BLOCK_SPEC) $(BLOCK_SDC) flow/orfs/block_constraints.py
	$(call run,python3 flow/orfs/block_constraints.py $(BLOCK_SPEC) $(BLOCK_RESULTS) $(BLOCK_LOGS) \
	  $(BLOCK_RESULTS)/6_final.v $(BLOCK_SDC))

# ---- sign-off of the merged GDS -------------------------------------------------------------------------------
$(CHK)/block/route_drc.ok: $(BLOCK_FINAL) flow/orfs/route_drc.py
	$(call run,python3 flow/orfs/route_drc.py $(BLOCK_REPORTS)/5_route_drc.rpt $(BLOCK_LOGS)/5_2_route.log $(BLOCK_DESIGN))

$(CHK)/block/drc_magic.ok: $(BLOCK_GDS) $(MAGIC_DRC_CODE)
	$(call run,$(FLOW)/magic_drc.sh $(BLOCK_GDS) $(BLOCK_DESIGN) $(BLOCK_SIGNOFF)/magic_drc.log)

$(CHK)/block/drc_klayout.ok: $(BLOCK_GDS) $(KLAYOUT_DRC_CODE)
	$(call run,$(FLOW)/klayout_drc.sh $(BLOCK_GDS) $(BLOCK_DESIGN) $(BLOCK_SIGNOFF)/klayout_drc)

# the power-aware netlist (BLOCK_PWR_V, written whole or not at all), then Magic's extraction and netgen
$(CHK)/block/lvs.ok: $(BLOCK_FINAL) $(BLOCK_CDLS) $(BLOCK_LVS_CODE)
	$(call run,mkdir -p $(BLOCK_SIGNOFF); rm -f $(BLOCK_PWR_V); \
	  ODB=$(BLOCK_RESULTS)/6_final.odb OUT=$(BLOCK_PWR_V).tmp LIBS="$(BLOCK_LIBS)" \
	    openroad -no_init -exit flow/orfs/block_pwr_netlist.tcl > $(BLOCK_PWR_V).log 2>&1; r=$$?; \
	  grep '^BLOCK_PWR_NETLIST' $(BLOCK_PWR_V).log || echo "BLOCK_PWR_NETLIST $(BLOCK_DESIGN) ERROR no verdict (rc=$$r) in $(BLOCK_PWR_V).log"; \
	  [ $$r -eq 0 ] && mv $(BLOCK_PWR_V).tmp $(BLOCK_PWR_V) || exit 2; \
	  flow/orfs/block_lvs.sh $(BLOCK_GDS) $(BLOCK_DESIGN) $(BLOCK_PWR_V) $(BLOCK_SIGNOFF)/lvs $(BLOCK_CDLS))

# ---- damaged copies: each must fail the check that passed the block ------------------------------------------
# spacing: both DRC engines must exit 1 (judged, not an error) naming the rule of the layer the box is on
$(CHK)/block/damage_spacing.ok: $(CHK)/block/drc_magic.ok $(CHK)/block/drc_klayout.ok tests/block_damage.py \
                                $(MAGIC_DRC_CODE) $(KLAYOUT_DRC_CODE)
	$(call run,D=$(BLOCK_DAMAGE); rm -rf $$D/spacing*; mkdir -p $$D; \
	  $(KLAYOUT) tests/block_damage.py -rd gds=$(BLOCK_GDS) -rd def=$(BLOCK_RESULTS)/6_final.def \
	    -rd top=$(BLOCK_DESIGN) -rd out=$$D -rd only=spacing > $$D/spacing.txt 2>&1; r=$$?; cat $$D/spacing.txt; \
	  [ $$r -eq 0 ] || exit 2; ok=1; \
	  case "$$(cat $$D/spacing.txt)" in (*" met1 box "*) m='met1\.2' k='m1\.2';; (*) m='li\.3' k='li\.3';; esac; \
	  r=0; $(FLOW)/magic_drc.sh $$D/spacing.gds $(BLOCK_DESIGN) $$D/spacing_magic.log > $$D/spacing_magic.txt || r=$$?; \
	  l=$$(grep -m1 "^MAGIC_DRC_RULE .*($$m)" $$D/spacing_magic.txt); \
	  if [ $$r -eq 1 ] && [ -n "$$l" ]; then echo "CAUGHT $(BLOCK_DESIGN) spacing by magic_drc: $$l"; \
	  else echo "MISSED $(BLOCK_DESIGN) spacing by magic_drc (rc=$$r): $$(head -3 $$D/spacing_magic.txt | tr '\n' ' ')"; ok=0; fi; \
	  r=0; $(FLOW)/klayout_drc.sh $$D/spacing.gds $(BLOCK_DESIGN) $$D/spacing_klayout > $$D/spacing_klayout.txt || r=$$?; \
	  l=$$(grep -m1 "^KLAYOUT_DRC_RULE .* $$k$$" $$D/spacing_klayout.txt); \
	  if [ $$r -eq 1 ] && [ -n "$$l" ]; then echo "CAUGHT $(BLOCK_DESIGN) spacing by klayout_drc: $$l"; \
	  else echo "MISSED $(BLOCK_DESIGN) spacing by klayout_drc (rc=$$r): $$(head -3 $$D/spacing_klayout.txt | tr '\n' ' ')"; ok=0; fi; \
	  [ $$ok = 1 ])

# net cut: LVS must exit 1 with netgen's own mismatch (its report compared the block: `Netlists do not match.`),
# not 2 (no extraction, no report)
$(CHK)/block/damage_netcut.ok: $(CHK)/block/lvs.ok tests/block_damage.py $(BLOCK_CDLS) $(BLOCK_LVS_CODE)
	$(call run,D=$(BLOCK_DAMAGE); rm -rf $$D/netcut*; mkdir -p $$D; \
	  $(KLAYOUT) tests/block_damage.py -rd gds=$(BLOCK_GDS) -rd def=$(BLOCK_RESULTS)/6_final.def \
	    -rd top=$(BLOCK_DESIGN) -rd out=$$D -rd only=netcut > $$D/netcut.txt 2>&1; r=$$?; cat $$D/netcut.txt; \
	  [ $$r -eq 0 ] || exit 2; \
	  r=0; flow/orfs/block_lvs.sh $$D/netcut.gds $(BLOCK_DESIGN) $(BLOCK_PWR_V) $$D/netcut_lvs $(BLOCK_CDLS) > $$D/netcut_lvs.txt || r=$$?; \
	  rep=$$D/netcut_lvs/$(BLOCK_DESIGN).lvs.out; l=$$(grep -m1 '^LVS $(BLOCK_DESIGN) FAIL Final result:' $$D/netcut_lvs.txt); \
	  nets=$$(sed -n 's/^Number of nets: *\([0-9]*\).*|Number of nets: *\([0-9]*\).*/ (nets: layout \1 schematic \2)/p' $$rep 2>/dev/null | tail -1); \
	  if [ $$r -eq 1 ] && [ -n "$$l" ] && grep -q '^Netlists do not match' $$rep; then \
	    echo "CAUGHT $(BLOCK_DESIGN) netcut by lvs: $${l#LVS $(BLOCK_DESIGN) FAIL }$$nets"; \
	  else echo "MISSED $(BLOCK_DESIGN) netcut by lvs (rc=$$r): $$(tr '\n' ' ' < $$D/netcut_lvs.txt)"; false; fi)

block-check: $(addprefix $(CHK)/block/,hooks.ok constraints.ok route_drc.ok drc_magic.ok drc_klayout.ok lvs.ok damage_spacing.ok \
             damage_netcut.ok)
