# flow/views.mk -- datasheets, the all-cell abutment array, model/Liberty arcs and logic faults
# (included by the top Makefile after flow/char.mk; uses checks.mk's `run` and char.mk's corner names).
#
#   make datasheets       docs/datasheets/C.md for every cell (copied from build/datasheets/ when changed:
#                         commit them) and the layout pictures build/png/C.png (never committed)
#   make models           the numbers of every cell model's specify block from the tt Liberty of this run
#                         (build/models/C.v, flow/model_delays.py), copied over cells/C/C.v when changed: commit them
#   make views-check      every check below; stamps under build/check/ (tests/run.sh stage `views`)
#     build/check/C/datasheet.ok            docs/datasheets/C.md == regenerated build/datasheets/C.md
#     build/check/datasheets/set.ok         docs/datasheets/ holds exactly one page per cell
#     build/check/datasheets/selftest.ok    damaged datasheet / description / spec / margin JSON rejected
#     build/check/all/array_drc.ok          build/ctx/all_array.gds: Magic full DRC 0 and KLayout deck 0
#     build/check/all/array_damage.ok       no taps, a rail gap, a long row with taps at the ends only: caught
#     build/check/C/model_arcs.ok           cells/C/C.v specify paths == the arcs of C in every lib/*.lib
#     build/check/C/model_damage.ok         a path deleted from / added to the model: caught
#     build/check/C/model_timing.ok         cells/C/C.v's specify numbers == OpenSTA's on the run's tt Liberty: its
#                                           delays in Icarus (-gspecify), its limits as written (flow/model_timing.py)
#     build/check/C/model_written.ok        cells/C/C.v == what flow/model_delays.py writes from the run's tt Liberty
#     build/check/C/model_timing_damage.ok  one number 1 ps off, rise and fall swapped: caught (tests/model_timing_damage.py)
#     build/check/C/damage_logic.ok         two inputs swapped, an inner node cut: caught by LVS (or NA)
#     build/check/standin_a21oi_1/damage_logic.ok   the same on a multi-input stand-in (must be caught)
#
# Datasheet corners: the LIB_CORNERS (all six), from the characterization JSONs that the Liberty files are written
# from; the kit peer (spec key kit_peer) at tt and ss.  A spec with `margin = pulse|keeper` makes
# build/margin/C.json a prerequisite: the rule that measures it must exist (no rule: make stops).

VIEW_CELLS      ?= $(CHAR_CELLS)
DS_CORNERS      := $(LIB_CORNERS)
DS_PEER_CORNERS := $(filter tt ss,$(DS_CORNERS))
spec_key         = $(shell sed -n 's/^[[:space:]]*$(2)[[:space:]]*=[[:space:]]*\([^[:space:]#]*\).*/\1/p' cells/$(1)/$(1).spec 2>/dev/null)
DS_CODE         := flow/datasheet.py flow/liberty.py flow/lib_check.py flow/committed.py flow/ngdeck.py
MODEL_LIBS      := $(sort $(wildcard lib/rebank__*.lib))
# the Liberty the models' specify numbers come from (flow/model_delays.py; the point: lib_check.REF_SLEW, REF_LOAD)
MODEL_TIMING_LIB := build/lib/rebank__$(libname_tt).lib
MODEL_TIMING_CODE := flow/model_check.py flow/model_timing.py flow/model_x.py flow/measure.py flow/lib_check.py
LOGIC_STANDIN   := standin_a21oi_1
LOGIC_STANDIN_IN := build/standin/gds/$(LOGIC_STANDIN).gds build/standin/lef/$(LOGIC_STANDIN).lef \
                    build/standin/cells/$(LOGIC_STANDIN)/$(LOGIC_STANDIN).cdl build/standin/cells/$(LOGIC_STANDIN)/$(LOGIC_STANDIN).spec

.PHONY: datasheets models views-check
datasheets: $(foreach c,$(VIEW_CELLS),build/datasheets/$(c).md build/png/$(c).png)
	@mkdir -p docs/datasheets && for c in $(VIEW_CELLS); do f=docs/datasheets/$$c.md; \
	  cmp -s build/datasheets/$$c.md $$f || { cp build/datasheets/$$c.md $$f.tmp && mv $$f.tmp $$f && echo "updated $$f"; }; done

models: $(foreach c,$(VIEW_CELLS),build/models/$(c).v)
	@for c in $(VIEW_CELLS); do f=cells/$$c/$$c.v; \
	  cmp -s build/models/$$c.v $$f || { cp build/models/$$c.v $$f.tmp && mv $$f.tmp $$f && echo "updated $$f"; }; done

MODEL_CHECKS := model_arcs model_damage model_timing model_written model_timing_damage
views-check: $(foreach c,$(VIEW_CELLS),$(foreach t,datasheet $(MODEL_CHECKS) damage_logic,$(CHK)/$(c)/$(t).ok)) \
             $(CHK)/datasheets/set.ok $(CHK)/datasheets/selftest.ok $(CHK)/all/array_drc.ok $(CHK)/all/array_damage.ok \
             $(CHK)/$(LOGIC_STANDIN)/damage_logic.ok

.PRECIOUS: build/png/%.png build/datasheets/%.md build/ctx/all_array.gds \
           $(foreach t,datasheet $(MODEL_CHECKS) damage_logic,$(CHK)/%/$(t).ok) build/models/%.v

# ---- datasheets ------------------------------------------------------------------------------------
build/png/%.png: build/gds/%.gds flow/png.py
	@mkdir -p $(@D); klayout -zz -r flow/png.py -rd cell=$* -rd gds=$< -rd out=$@

define ds_rule
build/datasheets/$(1).md: cells/$(1)/$(1).md cells/$(1)/$(1).spec cells/$(1)/$(1).cdl lef/$(1).lef build/stats/$(1).txt \
    $(foreach k,$(DS_CORNERS),build/char/$(1)/$(k).json) \
    $(if $(call spec_key,$(1),kit_peer),$(foreach k,$(DS_PEER_CORNERS),build/char/$(call spec_key,$(1),kit_peer)/$(k).json)) \
    $(if $(call spec_key,$(1),margin),build/margin/$(1).json) $(DS_CODE)
	@python3 flow/datasheet.py gen $(1) --corners "$(DS_CORNERS)" --peer-corners "$(DS_PEER_CORNERS)" --out $$@ \
	  $(if $(call spec_key,$(1),margin),--margin build/margin/$(1).json)
endef
$(foreach c,$(VIEW_CELLS),$(eval $(call ds_rule,$(c))))

$(CHK)/%/datasheet.ok: build/datasheets/%.md build/png/%.png $$(wildcard docs/datasheets/$$*.md) flow/datasheet.py flow/committed.py
	$(call run,python3 flow/datasheet.py equal docs/datasheets/$*.md $<)

$(CHK)/datasheets/set.ok: $(wildcard docs/datasheets/*) flow/datasheet.py
	$(call run,python3 flow/datasheet.py set docs/datasheets $(VIEW_CELLS))

# The selftest's subject: the first cell without a margin section (it brings its own example margin JSON).
DS_SELFTEST_CELL := $(firstword $(foreach c,$(VIEW_CELLS),$(if $(call spec_key,$(c),margin),,$(c))))
$(CHK)/datasheets/selftest.ok: build/datasheets/$(DS_SELFTEST_CELL).md $(DS_CODE)
	$(call run,python3 flow/datasheet.py selftest $(DS_SELFTEST_CELL) --corners "$(DS_CORNERS)" \
	  --peer-corners "$(DS_PEER_CORNERS)" --out build/datasheets/selftest)

# ---- all cells in one abutment array ----------------------------------------------------------------
ARRAY_GDS := $(foreach c,$(VIEW_CELLS),build/gds/$(c).gds)
build/ctx/all_array.gds: $(ARRAY_GDS) flow/context.py
	@mkdir -p $(@D); klayout -b -r flow/context.py -rd cells="$(VIEW_CELLS)" -rd out=$(@D)

$(CHK)/all/array_drc.ok: build/ctx/all_array.gds $(MAGIC_DRC_CODE) $(KLAYOUT_DRC_CODE)
	$(call run,flow/magic_drc.sh $< all_array $(CHK)/all/magic_drc.log; a=$$?; \
	  flow/klayout_drc.sh $< all_array $(CHK)/all/klayout_drc && [ $$a -eq 0 ])

# damaged arrays: each must be caught (exit 1 with the named rules, not an error)
#   notaps  no tap cell at all                       Magic: nwell.4 / LU.2 / LU.3
#   gap     0.07 um slit after the first cell        Magic: met1.2 or li.3; KLayout: m1.2 or li.3
#   long    the cells repeated to 60 um rows: clean with the inserted taps, and with taps at the row ends
#           only (reach 1000 um) Magic must report LU.2 / LU.3 -- so the tap spacing is really checked
$(CHK)/all/array_damage.ok: $(ARRAY_GDS) flow/context.py $(MAGIC_DRC_CODE) $(KLAYOUT_DRC_CODE)
	$(call run,D=build/damage/all_array; rm -rf $$D; set -e; K="klayout -b -r flow/context.py -rd cells=\"$(VIEW_CELLS)\""; \
	  mag() { r=0; flow/magic_drc.sh $$D/$$1/all_array.gds all_array $$D/$$1/magic.log > $$D/$$1/magic.txt || r=$$?; }; \
	  kl() { r=0; flow/klayout_drc.sh $$D/$$1/all_array.gds all_array $$D/$$1/kl > $$D/$$1/klayout.txt || r=$$?; }; \
	  eval $$K -rd out=$$D/notaps -rd notaps=1; mag notaps; \
	  if [ $$r -eq 1 ] && grep -q '^MAGIC_DRC_RULE .*(\(nwell\.4\|LU\.2\|LU\.3\))' $$D/notaps/magic.txt; then echo "CAUGHT all_array notaps by magic_drc"; else echo "MISSED all_array notaps by magic_drc (rc=$$r)"; false; fi; \
	  eval $$K -rd out=$$D/gap -rd gap=0.07; mag gap; \
	  if [ $$r -eq 1 ] && grep -q '^MAGIC_DRC_RULE .*(\(li\.3\|met1\.2\))' $$D/gap/magic.txt; then echo "CAUGHT all_array gap by magic_drc"; else echo "MISSED all_array gap by magic_drc (rc=$$r)"; false; fi; \
	  kl gap; if [ $$r -eq 1 ] && grep -q '^KLAYOUT_DRC_RULE .* \(li\.3\|m1\.2\)$$' $$D/gap/klayout.txt; then echo "CAUGHT all_array gap by klayout_drc"; else echo "MISSED all_array gap by klayout_drc (rc=$$r)"; false; fi; \
	  eval $$K -rd out=$$D/long -rd min_row=60 | tee $$D/long.txt; mag long; \
	  if [ $$r -eq 0 ]; then echo "CAUGHT all_array long_row_clean by magic_drc: $$(cat $$D/long/magic.txt)"; else echo "MISSED all_array long_row_clean by magic_drc: $$(cat $$D/long/magic.txt)"; false; fi; \
	  eval $$K -rd out=$$D/endtaps -rd min_row=60 -rd reach=1000; mag endtaps; \
	  if [ $$r -eq 1 ] && grep -q '^MAGIC_DRC_RULE .*(\(LU\.2\|LU\.3\))' $$D/endtaps/magic.txt; then echo "CAUGHT all_array endtaps by magic_drc"; else echo "MISSED all_array endtaps by magic_drc (rc=$$r)"; false; fi)

# ---- Verilog models against the Liberty -------------------------------------------------------------
$(CHK)/%/model_arcs.ok: cells/$$*/$$*.v $(MODEL_LIBS) flow/model_check.py flow/model_arcs.py flow/lib_check.py
	$(call run,python3 flow/model_check.py $* $(addprefix --lib ,$(MODEL_LIBS)))

$(CHK)/%/model_damage.ok: cells/$$*/$$*.v $(MODEL_LIBS) flow/model_check.py flow/model_arcs.py flow/lib_check.py
	$(call run,D=build/damage/$*; mkdir -p $$D; set -e; for k in noarc extraarc; do \
	  python3 flow/model_check.py $* $(addprefix --lib ,$(MODEL_LIBS)) --damage $$k --out $$D/model_$$k.v; \
	  r=0; python3 flow/model_check.py $* $(addprefix --lib ,$(MODEL_LIBS)) --model $$D/model_$$k.v > $$D/model_$$k.txt || r=$$?; cat $$D/model_$$k.txt; \
	  if [ $$k = noarc ]; then w='missing in'; else w='not in the Liberty'; fi; \
	  if [ $$r -eq 1 ] && grep -q "^MODEL_ARCS $* FAIL.* $$w" $$D/model_$$k.txt; then echo "CAUGHT $* $$k by model_arcs"; \
	  else echo "MISSED $* $$k by model_arcs"; false; fi; done)

# the specify numbers: written from the tt Liberty of the run, held to it by Icarus and OpenSTA, damaged copies caught
build/models/%.v: cells/$$*/$$*.v $(MODEL_TIMING_LIB) flow/model_delays.py flow/model_arcs.py flow/lib_check.py
	@mkdir -p $(@D); python3 flow/model_delays.py $* --lib $(MODEL_TIMING_LIB) --out $@

$(CHK)/%/model_timing.ok: cells/$$*/$$*.v cells/$$*/$$*.spec $(MODEL_TIMING_LIB) $(MODEL_TIMING_CODE)
	$(call run,python3 flow/model_check.py $* --timing $(MODEL_TIMING_LIB))

$(CHK)/%/model_written.ok: build/models/%.v cells/$$*/$$*.v flow/committed.py
	$(call run,python3 flow/committed.py MODEL cells/$*/$*.v $< "make models")

$(CHK)/%/model_timing_damage.ok: cells/$$*/$$*.v cells/$$*/$$*.spec build/models/%.v $(MODEL_TIMING_LIB) \
    $(MODEL_TIMING_CODE) flow/committed.py tests/model_timing_damage.py
	$(call run,python3 tests/model_timing_damage.py $* --lib $(MODEL_TIMING_LIB) --written build/models/$*.v \
	  --out build/damage/$*/model_timing)

# ---- logic faults: two inputs swapped, an inner node cut (LVS) ---------------------------------------
LOGIC_CODE := flow/logic_damage.py flow/inner_cut.py flow/damage.py flow/magic_ext.tcl flow/magic.sh $(LVS_CODE)
$(CHK)/%/damage_logic.ok: build/gds/%.gds cdl/%.cdl cells/$$*/$$*.spec $(LOGIC_CODE)
	$(call run,python3 flow/logic_damage.py $*)

# the multi-input stand-in (kit a21oi_1 written out as our generator would): both faults must be caught
$(LOGIC_STANDIN_IN) &: flow/standin.py $(KIT_GDS)
	@$(KLAYOUT) flow/standin.py -rd kitcell=sky130_fd_sc_hd__a21oi_1 -rd name=$(LOGIC_STANDIN) -rd out=build/standin
$(CHK)/$(LOGIC_STANDIN)/damage_logic.ok: $(LOGIC_STANDIN_IN) $(LOGIC_CODE)
	$(call run,S=build/standin; python3 flow/logic_damage.py $(LOGIC_STANDIN) --gds $$S/gds/$(LOGIC_STANDIN).gds \
	  --cdl $$S/cells/$(LOGIC_STANDIN)/$(LOGIC_STANDIN).cdl --spec $$S/cells/$(LOGIC_STANDIN)/$(LOGIC_STANDIN).spec \
	  --out build/damage/$(LOGIC_STANDIN)/logic > $@.out; r=$$?; cat $@.out; \
	  [ $$r -eq 0 ] && ! grep -q '^NA ' $@.out)
