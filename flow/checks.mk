# flow/checks.mk -- per-cell sign-off rules (GNU make), included by the top Makefile or run alone:
#
#   make -f flow/checks.mk -j8 signoff                      all checks for every cell in $(CELLS)
#   make -f flow/checks.mk -j8 signoff-rebank_inv_1         all checks for one cell
#   make -f flow/checks.mk build/check/rebank_inv_1/lvs.ok  one check
#   make -f flow/checks.mk -j8 signoff-damage               planted-fault tests for $(CELLS)
#   make -f flow/checks.mk -j8 signoff-kit                  extract + simulate the kit comparison cells
#   make -f flow/checks.mk -j8 signoff-selftest             everything on the kit-inv_1 stand-in (build/standin)
#
# Inputs of a cell C: $(GDS_DIR)/C.gds, $(LEF_DIR)/C.lef, $(CDL_DIR)/C/C.{cdl,spec}, $(BENCH_DIR)/C.sp.
# Every check that reads a schematic (Magic's readspice, netgen, the LEF's port list) reads the resolved
# CDL view $(CDLVIEW_DIR)/C.cdl, which the rule below writes from $(CDL_DIR)/C/C.cdl and its spec
# (flow/cdl_resolve.py: every {name} filled in from the spec); cdl/ is committed.
# Results: build/check/C/<check>.ok holds the check's verdict lines and exists only if the check
# passed (written to .tmp and renamed); build/check/C/<check>.log holds the last run's output.
#   ctx (build/ctx/C_tap.gds, C_array.gds)  drc_magic.ok (both contexts)  drc_klayout.ok (array)
#                                            drc_feol.ok (both contexts: the front-end rules of sky130A.lydrc)
#   ext.ok (build/ext/C/C.{lvs,pex}.spice)   lvs.ok  xor_kit.ok  lef.ok  pin_access.ok  ports.ok  sim_<corner>.ok
#   signoff.ok
#   damage.ok: planted faults of build/damage/C are each caught by their check; lvs_damage.ok: damaged copies of the
#   CDL view that LVS alone must fail, and their twins that must pass.

CELLS       ?= $(notdir $(wildcard cells/*))
KIT_CELLS   ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
# kit cells the pin-access check runs on too (its own self-test, and their counts beside ours)
KIT_PA_CELLS ?= sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dfxtp_1
KIT_LEF     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
SIM_CORNERS ?= tt ss
GDS_DIR     ?= build/gds
LEF_DIR     ?= lef
CDL_DIR     ?= cells
CDLVIEW_DIR ?= cdl
BENCH_DIR   ?= tests/cases
CHK         := build/check
FLOW        := flow
KIT_GDS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
KIT_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KLAYOUT     := klayout -b -r
# the code behind each DRC and LVS verdict, for every rule that asks for one
MAGIC_DRC_CODE   := $(FLOW)/magic_drc.sh $(FLOW)/magic_drc.tcl $(FLOW)/drc_report.py $(FLOW)/magic.sh
KLAYOUT_DRC_CODE := $(FLOW)/klayout_drc.sh $(FLOW)/drc_report.py
KLAYOUT_FEOL_CODE := $(FLOW)/klayout_feol.sh $(FLOW)/kit_feol_deck.py $(FLOW)/drc_report.py
LVS_CODE         := $(FLOW)/lvs.sh $(FLOW)/lvs_verdict.py $(FLOW)/measure.py
STANDIN     := standin_inv_1

_checks_prev_goal := $(.DEFAULT_GOAL)

# stamps and context layouts are intermediate for make; keep them (they are written atomically)
# (.PRECIOUS needs the exact target patterns of the rules)
.PRECIOUS: $(CDLVIEW_DIR)/%.cdl build/ctx/%_tap.gds build/ctx/%_array.gds $(CHK)/%/ext.ok $(CHK)/sky130_fd_sc_hd__%/ext.ok \
           $(foreach k,tt ss ff ssn40 fs sf,$(CHK)/%/sim_$(k).ok) \
           $(foreach t,drc_magic drc_klayout drc_feol lvs xor_kit lef pin_access ports damage lvs_damage implant_damage signoff,$(CHK)/%/$(t).ok)

# $(call run,command): run quietly into $@.log, show the verdict lines, keep $@ only on success.
define run
@mkdir -p $(@D)
@rm -f $@; ( $(1) ) > $@.log 2>&1; rc=$$?; cat $@.log; \
  if [ $$rc -eq 0 ]; then cp $@.log $@.tmp && mv $@.tmp $@; else exit 1; fi
endef

.PHONY: signoff signoff-damage signoff-kit signoff-selftest
signoff: $(foreach c,$(CELLS),$(CHK)/$(c)/signoff.ok)
signoff-damage: $(foreach c,$(CELLS),$(CHK)/$(c)/damage.ok $(CHK)/$(c)/lvs_damage.ok $(CHK)/$(c)/implant_damage.ok)
signoff-kit: $(foreach c,$(KIT_CELLS),$(foreach k,$(SIM_CORNERS),$(CHK)/$(c)/sim_$(k).ok)) \
             $(foreach c,$(KIT_PA_CELLS),$(CHK)/$(c)/pin_access.ok)
signoff-%: $(CHK)/%/signoff.ok ;

.SECONDEXPANSION:

$(CHK)/%/signoff.ok: $(CHK)/%/drc_magic.ok $(CHK)/%/drc_klayout.ok $(CHK)/%/drc_feol.ok $(CHK)/%/lvs.ok $(CHK)/%/xor_kit.ok \
                     $(CHK)/%/lef.ok $(CHK)/%/pin_access.ok $(CHK)/%/ports.ok $$(foreach k,$$(SIM_CORNERS),$(CHK)/$$*/sim_$$(k).ok)
	$(call run,cat $^ | grep -v '_RULE ' ; echo "SIGNOFF $* PASS")

# ---- context layouts -----------------------------------------------------------------------
build/ctx/%_tap.gds build/ctx/%_array.gds: $(GDS_DIR)/%.gds $(FLOW)/context.py
	@mkdir -p build/ctx
	@$(KLAYOUT) $(FLOW)/context.py -rd cell=$* -rd gds=$< -rd out=build/ctx

# ---- DRC -------------------------------------------------------------------------------------
$(CHK)/%/drc_magic.ok: build/ctx/%_tap.gds build/ctx/%_array.gds $(MAGIC_DRC_CODE)
	$(call run,$(FLOW)/magic_drc.sh build/ctx/$*_tap.gds $*_tap $(CHK)/$*/magic_drc_tap.log; a=$$?; \
	  $(FLOW)/magic_drc.sh build/ctx/$*_array.gds $*_array $(CHK)/$*/magic_drc_array.log && [ $$a -eq 0 ])

$(CHK)/%/drc_klayout.ok: build/ctx/%_array.gds $(KLAYOUT_DRC_CODE)
	$(call run,$(FLOW)/klayout_drc.sh $< $*_array $(CHK)/$*/klayout_drc)

# the front-end rules of the kit's sky130A.lydrc (implant enclosure of diffusion, n/psdm.5a, among them), which
# sky130A_mr.drc lacks, between taps and in the array (flow/klayout_feol.sh)
$(CHK)/%/drc_feol.ok: build/ctx/%_tap.gds build/ctx/%_array.gds $(KLAYOUT_FEOL_CODE)
	$(call run,$(FLOW)/klayout_feol.sh build/ctx/$*_tap.gds $*_tap $(CHK)/$*/klayout_feol; a=$$?; \
	  $(FLOW)/klayout_feol.sh build/ctx/$*_array.gds $*_array $(CHK)/$*/klayout_feol && [ $$a -eq 0 ])

# ---- the CDL view netgen reads as it is -------------------------------------------------------
# A cell whose CDL has no {name} needs no spec (the stand-in has none); a spec that exists is a prerequisite.
$(CDLVIEW_DIR)/%.cdl: $(CDL_DIR)/$$*/$$*.cdl $$(wildcard $(CDL_DIR)/$$*/$$*.spec) $(FLOW)/cdl_resolve.py $(FLOW)/measure.py
	@mkdir -p $(@D)
	python3 $(FLOW)/cdl_resolve.py $< $(CDL_DIR)/$*/$*.spec $@

# ---- extraction, LVS ---------------------------------------------------------------------------
$(CHK)/%/ext.ok: $(GDS_DIR)/%.gds $(CDLVIEW_DIR)/%.cdl $(FLOW)/magic_ext.tcl $(FLOW)/magic.sh
	$(call run,CELL=$* GDS=$< REF=$(CDLVIEW_DIR)/$*.cdl OUT=build/ext/$* $(FLOW)/magic.sh $(FLOW)/magic_ext.tcl build/ext/$*/magic_ext.log MAGIC_EXT)

# kit comparison cells: from the kit GDS, port order from the kit spice netlist
$(CHK)/sky130_fd_sc_hd__%/ext.ok: $(KIT_GDS) $(FLOW)/magic_ext.tcl $(FLOW)/magic.sh
	$(call run,CELL=sky130_fd_sc_hd__$* KIT=1 OUT=build/ext/sky130_fd_sc_hd__$* $(FLOW)/magic.sh $(FLOW)/magic_ext.tcl build/ext/sky130_fd_sc_hd__$*/magic_ext.log MAGIC_EXT)

$(CHK)/%/lvs.ok: $(CHK)/%/ext.ok $(CDLVIEW_DIR)/%.cdl $(CDL_DIR)/$$*/$$*.spec $(LVS_CODE)
	$(call run,$(FLOW)/lvs.sh $* build/ext/$*/$*.lvs.spice $(CDLVIEW_DIR)/$*.cdl build/ext/$* $(CDL_DIR)/$*/$*.spec)

# ---- not a kit copy, LEF ---------------------------------------------------------------------
$(CHK)/%/xor_kit.ok: $(GDS_DIR)/%.gds $(FLOW)/xor_kit.py
	$(call run,$(KLAYOUT) $(FLOW)/xor_kit.py -rd cell=$* -rd gds=$<)

$(CHK)/%/lef.ok: $(LEF_DIR)/%.lef $(GDS_DIR)/%.gds $(CDLVIEW_DIR)/%.cdl $(FLOW)/lef_check.sh $(FLOW)/lef_check.py
	$(call run,$(FLOW)/lef_check.sh $* $< $(GDS_DIR)/$*.gds $(CDLVIEW_DIR)/$*.cdl $(CHK)/$*)

# every signal pin has an access point for OpenROAD's detailed router, in every orientation (kit cells: the kit LEF)
$(CHK)/%/pin_access.ok: $(LEF_DIR)/%.lef $(FLOW)/pin_access.py $(FLOW)/pin_access.sh
	$(call run,$(FLOW)/pin_access.sh $* $< $(CHK)/$*/pin_access)
$(CHK)/sky130_fd_sc_hd__%/pin_access.ok: $(KIT_LEF) $(FLOW)/pin_access.py $(FLOW)/pin_access.sh
	$(call run,$(FLOW)/pin_access.sh sky130_fd_sc_hd__$* $< $(CHK)/sky130_fd_sc_hd__$*/pin_access)

# ---- one port order: every view lists the ports in the spec's declared order (flow/port_order.py: Verilog, LEF,
# Liberty, bench; the CDL view and the extractions are lvs.sh's).  The views are wildcards so that a missing one
# reaches the script and fails with its own line.
$(CHK)/%/ports.ok: $(CDL_DIR)/$$*/$$*.spec $$(wildcard $(CDL_DIR)/$$*/$$*.v $(LEF_DIR)/$$*.lef $(BENCH_DIR)/$$*.sp) \
                   $(wildcard lib/rebank__*.lib) $(FLOW)/port_order.py $(FLOW)/measure.py $(FLOW)/lib_check.py
	$(call run,python3 $(FLOW)/port_order.py $* --spec $(CDL_DIR)/$*/$*.spec --verilog $(CDL_DIR)/$*/$*.v \
	  --lef $(LEF_DIR)/$*.lef --bench $(BENCH_DIR)/$*.sp)

# ---- simulation ------------------------------------------------------------------------------
SIM_ALL_CORNERS := tt ss ff ssn40 fs sf
define sim_rule
$(CHK)/%/sim_$(1).ok: $(CHK)/%/ext.ok $(BENCH_DIR)/%.sp $(FLOW)/sim.py
	$$(call run,python3 $(FLOW)/sim.py $$* $(1) --bench $(BENCH_DIR)/$$*.sp --netlist build/ext/$$*/$$*.pex.spice --out build/sim/$$*)
endef
$(foreach k,$(SIM_ALL_CORNERS),$(eval $(call sim_rule,$(k))))

# ---- planted faults: every damaged copy must be caught ----------------------------------------
# drc: the spacing fault must be reported as li.3 or m1.2 by both DRC engines (exit 1, not an error);
# lvs: netgen must run and report a mismatch (swap: the labels of the spec's first input and first output
# exchanged); lef: the LEF check must fail on the moved RECT and on
# the LEF with one OBS RECT dropped; pin_access: a pin under an OBS met1 RECT must have no access point.
$(CHK)/%/damage.ok: $(GDS_DIR)/%.gds $(LEF_DIR)/%.lef $(CDLVIEW_DIR)/%.cdl $(CDL_DIR)/$$*/$$*.spec $(FLOW)/damage.py \
                    $(FLOW)/context.py $(MAGIC_DRC_CODE) $(KLAYOUT_DRC_CODE) $(FLOW)/magic_ext.tcl $(LVS_CODE) \
                    $(FLOW)/lef_check.sh $(FLOW)/lef_check.py $(FLOW)/pin_access.sh $(FLOW)/pin_access.py
	$(call run,D=build/damage/$*; rm -rf $$D; set -e; S=$(CDL_DIR)/$*/$*.spec; \
	  key() { sed -n "s/^[[:space:]]*$$1[[:space:]]*=[[:space:]]*\([^[:space:]#]*\).*/\1/p" $$S; }; \
	  pins="$$(key inputs) $$(key outputs)"; \
	  $(KLAYOUT) $(FLOW)/damage.py -rd cell=$* -rd gds=$< -rd lef=$(LEF_DIR)/$*.lef -rd out=$$D -rd pins="$$pins"; \
	  $(KLAYOUT) $(FLOW)/context.py -rd cell=$* -rd gds=$$D/spacing.gds -rd out=$$D/ctx >/dev/null; \
	  r=0; $(FLOW)/magic_drc.sh $$D/ctx/$*_tap.gds $*_tap $$D/magic_drc.log > $$D/drc_magic.txt || r=$$?; \
	  if [ $$r -eq 1 ] && grep -q '^MAGIC_DRC_RULE .*(\(li\.3\|met1\.2\))' $$D/drc_magic.txt; then echo "CAUGHT $* spacing by magic_drc"; else echo "MISSED $* spacing by magic_drc (rc=$$r)"; false; fi; \
	  r=0; $(FLOW)/klayout_drc.sh $$D/spacing.gds $* $$D/klayout_drc > $$D/drc_klayout.txt || r=$$?; \
	  if [ $$r -eq 1 ] && grep -q '^KLAYOUT_DRC_RULE .* \(li\.3\|m1\.2\)$$' $$D/drc_klayout.txt; then echo "CAUGHT $* spacing by klayout_drc"; else echo "MISSED $* spacing by klayout_drc (rc=$$r)"; false; fi; \
	  for f in nocontact swap; do \
	    CELL=$* GDS=$$D/$$f.gds REF=$(CDLVIEW_DIR)/$*.cdl OUT=$$D/ext_$$f $(FLOW)/magic.sh $(FLOW)/magic_ext.tcl $$D/ext_$$f/magic_ext.log MAGIC_EXT > $$D/ext_$$f.txt || true; \
	    r=0; $(FLOW)/lvs.sh $* $$D/ext_$$f/$*.lvs.spice $(CDLVIEW_DIR)/$*.cdl $$D/ext_$$f $$S > $$D/lvs_$$f.txt || r=$$?; \
	    if [ $$r -eq 1 ] && grep -q '^LVS $* FAIL Final result:' $$D/lvs_$$f.txt; then echo "CAUGHT $* $$f by lvs"; else echo "MISSED $* $$f by lvs: $$(cat $$D/ext_$$f.txt $$D/lvs_$$f.txt)"; false; fi; \
	  done; \
	  r=0; $(FLOW)/lef_check.sh $* $$D/lefmove.lef $< $(CDLVIEW_DIR)/$*.cdl $$D/lef > $$D/lef.txt || r=$$?; \
	  if [ $$r -eq 1 ] && grep -q '^LEFGDS $* FAIL .*not inside' $$D/lef.txt; then echo "CAUGHT $* lefmove by lef_check"; else echo "MISSED $* lefmove by lef_check"; false; fi; \
	  r=0; $(FLOW)/lef_check.sh $* $$D/obsdrop.lef $< $(CDLVIEW_DIR)/$*.cdl $$D/lef_obsdrop > $$D/lef_obsdrop.txt || r=$$?; \
	  if [ $$r -eq 1 ] && grep -q '^LEFGDS $* FAIL .*under no PIN or OBS' $$D/lef_obsdrop.txt; then echo "CAUGHT $* obsdrop by lef_check"; else echo "MISSED $* obsdrop by lef_check"; false; fi; \
	  r=0; $(FLOW)/pin_access.sh $* $$D/pincover.lef $$D/pin_access > $$D/pin_access.txt || r=$$?; \
	  if [ $$r -eq 1 ] && grep -q '^PINACCESS_NOAP $* ' $$D/pin_access.txt; then echo "CAUGHT $* pincover by pin_access"; else echo "MISSED $* pincover by pin_access (rc=$$r)"; false; fi)

# LVS alone, against the cell's own extraction, must fail each damaged copy of the CDL view and pass each twin
# (tests/lvs_damage.py, a fixed list: one device's W and L 1.05 x the tolerance of the netgen setup the cell's LVS
# read, up and down, and 0.95 x; two ports exchanged in the .subckt line, and the line in the declared order).
# Each run must read the setup the tolerance came from.  CAUGHT: a damaged copy failed for its own reason (a
# property error, the port order); PASSED: a twin passed; MISSED / REJECTED: the other way round.
$(CHK)/%/lvs_damage.ok: $(CHK)/%/lvs.ok $(CDLVIEW_DIR)/%.cdl $(CDL_DIR)/$$*/$$*.spec tests/lvs_damage.py $(LVS_CODE)
	$(call run,D=build/damage/$*/lvs; rm -rf $$D; \
	  python3 tests/lvs_damage.py $* --cdl $(CDLVIEW_DIR)/$*.cdl --spec $(CDL_DIR)/$*/$*.spec \
	    --netgen-log build/ext/$*/$*.netgen.log --out $$D || exit 1; ok=1; \
	  while read -r n want setup what; do \
	    r=0; $(FLOW)/lvs.sh $* build/ext/$*/$*.lvs.spice $$D/$$n.cdl $$D/run_$$n $(CDL_DIR)/$*/$*.spec > $$D/$$n.txt || r=$$?; \
	    used=$$(sed -n 's/^Reading setup file //p' $$D/run_$$n/$*.netgen.log); \
	    case $$n in (ports_*) why='FAIL port order';; (*) why='FAIL property errors';; esac; \
	    if [ "$$used" != "$$setup" ]; then echo "MISSED $* $$n by lvs: netgen read '$$used' but the tolerance is that of $$setup"; ok=0; \
	    elif [ $$want = fail ] && [ $$r -eq 1 ] && grep -q "^LVS $* $$why" $$D/$$n.txt; then echo "CAUGHT $* $$n by lvs"; \
	    elif [ $$want = pass ] && [ $$r -eq 0 ]; then echo "PASSED $* $$n by lvs"; \
	    elif [ $$want = fail ]; then echo "MISSED $* $$n by lvs (rc=$$r: $$(cat $$D/$$n.txt)) $$what"; ok=0; \
	    else echo "REJECTED $* $$n by lvs (rc=$$r: $$(cat $$D/$$n.txt)) $$what"; ok=0; fi; \
	  done < $$D/damage.txt; [ $$ok = 1 ])

# DRC must fail the psdm pulled back one grid step inside the kit's n/psdm.5a and pass its twin at the rule exactly
# (tests/implant_damage.py): the sign-off DRC (Magic drc(full) between taps, the kit's sky130A_mr.drc on the cell,
# the front-end rules of the kit's sky130A.lydrc between taps) must name an implant rule (n/psdm, nsd/psd) on the
# copy past the rule and pass its twin at the rule.  Only sky130A.lydrc's front-end group has the rule (n/psdm.5a).
$(CHK)/%/implant_damage.ok: $(GDS_DIR)/%.gds tests/implant_damage.py $(FLOW)/context.py $(MAGIC_DRC_CODE) $(KLAYOUT_DRC_CODE) $(KLAYOUT_FEOL_CODE)
	$(call run,D=build/damage/$*/implant; rm -rf $$D; ok=1; \
	  $(KLAYOUT) tests/implant_damage.py -rd cell=$* -rd gds=$< -rd out=$$D || exit 1; \
	  for n in psdm_past psdm_inside; do \
	    $(KLAYOUT) $(FLOW)/context.py -rd cell=$* -rd gds=$$D/$$n.gds -rd out=$$D/ctx_$$n > /dev/null || { echo "MISSED $* $$n by drc: no context"; ok=0; continue; }; \
	    m=0; $(FLOW)/magic_drc.sh $$D/ctx_$$n/$*_tap.gds $*_tap $$D/magic_$$n.log > $$D/magic_$$n.txt || m=$$?; \
	    k=0; $(FLOW)/klayout_drc.sh $$D/$$n.gds $* $$D/klayout_$$n > $$D/klayout_$$n.txt || k=$$?; \
	    f=0; $(FLOW)/klayout_feol.sh $$D/ctx_$$n/$*_tap.gds $*_tap $$D/feol_$$n > $$D/feol_$$n.txt || f=$$?; \
	    flagged=$$(grep -ihE '^(MAGIC|KLAYOUT)_DRC_RULE .*([np]sd|n/psdm)' $$D/magic_$$n.txt $$D/klayout_$$n.txt $$D/feol_$$n.txt | head -1); \
	    if [ $$n = psdm_past ]; then \
	      if [ $$m -le 1 ] && [ $$k -le 1 ] && [ $$f -le 1 ] && [ -n "$$flagged" ]; then echo "CAUGHT $* $$n by drc: $$flagged"; \
	      else echo "MISSED $* $$n by drc (Magic rc=$$m, KLayout rc=$$k and front-end rc=$$f: no implant rule named)"; ok=0; fi; \
	    elif [ $$m -eq 0 ] && [ $$k -eq 0 ] && [ $$f -eq 0 ]; then echo "PASSED $* $$n by drc"; \
	    else echo "REJECTED $* $$n by drc (Magic rc=$$m, KLayout rc=$$k and front-end rc=$$f)"; ok=0; fi; \
	  done; [ $$ok = 1 ])

# ---- self-test on the stand-in (kit inv_1 written out as our generator would) ---------------
# Everything lands in build/ only. The XOR check is expected to FAIL on the stand-in (it IS a kit
# cell): xor_kit_caught.ok records that xor_kit.py found it equal to the kit's inv_1 (an error is no catch).
SELFTEST_IN := build/standin/gds/$(STANDIN).gds build/standin/lef/$(STANDIN).lef build/standin/cells/$(STANDIN)/$(STANDIN).cdl \
               build/standin/cells/$(STANDIN)/$(STANDIN).spec
$(SELFTEST_IN) &: $(FLOW)/standin.py $(KIT_GDS)
	@$(KLAYOUT) $(FLOW)/standin.py -rd kitcell=sky130_fd_sc_hd__inv_1 -rd name=$(STANDIN) -rd out=build/standin
build/standin/cases/$(STANDIN).sp: tests/cases/rebank_inv_1.sp
	@mkdir -p $(@D) && sed 's/rebank_inv_1/$(STANDIN)/g' $< > $@.tmp && mv $@.tmp $@

$(CHK)/$(STANDIN)/xor_kit_caught.ok: build/standin/gds/$(STANDIN).gds $(FLOW)/xor_kit.py
	$(call run,r=0; $(KLAYOUT) $(FLOW)/xor_kit.py -rd cell=$(STANDIN) -rd gds=$< > $@.out || r=$$?; cat $@.out; \
	  if [ $$r -eq 1 ] && grep -q ' equal_to=.*sky130_fd_sc_hd__inv_1' $@.out; then echo "CAUGHT $(STANDIN) kit copy by xor_kit"; \
	  else echo "MISSED $(STANDIN) kit copy by xor_kit (rc=$$r)"; false; fi)

signoff-selftest: $(SELFTEST_IN) build/standin/cases/$(STANDIN).sp $(CHK)/$(STANDIN)/xor_kit_caught.ok
	@$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) GDS_DIR=build/standin/gds LEF_DIR=build/standin/lef \
	  CDL_DIR=build/standin/cells CDLVIEW_DIR=build/standin/cdl BENCH_DIR=build/standin/cases signoff-selftest-inner
.PHONY: signoff-selftest-inner
signoff-selftest-inner: $(foreach t,drc_magic drc_klayout lvs lef pin_access damage lvs_damage $(addprefix sim_,$(SIM_CORNERS)),$(CHK)/$(STANDIN)/$(t).ok)
	@:

.DEFAULT_GOAL := $(_checks_prev_goal)
