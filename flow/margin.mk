# flow/margin.mk -- the pulse margin on the extracted netlists, the delay_l sweep and the CLK->Q test
# (included by the top Makefile after flow/views.mk; uses checks.mk's `run`).
#
#   make margin-check      every generator+latch pair: flow/pulse.py over tt/ss/ff/sf/fs x -40/27/125 C x
#                          1.60/1.80/1.95 V on build/ext/C/C.pex.spice (tests/run.sh stage `pulse`)
#     build/margin/pairs/D__L.{txt,tsv}    pulse.py's output and table for generator D with latch L
#     build/check/margin/D__L.ok           PASS: full grid, every margin > 0, nothing flagged
#     build/check/margin/D__L_damage.ok    damaged copies of the extractions, each must make pulse.py FAIL (tt
#                                          27 C 1.80 V only: proves the check bites): D's delay inverter at L 0.15
#                                          (pulse_collapsed), L's clock-gated devices at L 2.0 (margin_short: the
#                                          latch needs a wider pulse than D gives, margin < 0)
#     build/margin/C.json                  the datasheet's margin section of every cell with `margin = pulse`
#     build/check/clkq/C.ok                flow/clkq.py (CLK->Q <= 1.2 x dfxtp_1 at ss 125 C) for every cell with
#                                          a `clkq_limit` spec key (rebank_detff_*), once it is in cells/
#   make pulse-sweep       reports/pulse-sweep.md: delay_l of each generator swept on generated + extracted
#                          layouts (PULSE_SWEEP_L), full grid each; long, not part of `make test`
#   make reports           reports/pulse.md, the pulse family against the kit's dfxtp_1 / dlxtp_1 (flow/reports.mk)
#
# Pairs come from the specs: a generator lists the latches it is proved with (`margin_latches = ...`); a pair
# exists when both cells are in cells/.  No code per cell.

spec_list    = $(shell sed -n 's/^[[:space:]]*$(2)[[:space:]]*=[[:space:]]*\([^#]*\).*/\1/p' cells/$(1)/$(1).spec 2>/dev/null)
PULSE_GENS  := $(foreach c,$(VIEW_CELLS),$(if $(call spec_list,$(c),margin_latches),$(c)))
PULSE_PAIRS := $(foreach g,$(PULSE_GENS),$(foreach l,$(filter $(VIEW_CELLS),$(call spec_list,$(g),margin_latches)),$(g)__$(l)))
# a cell's pairs: those it is in; a composite cell's (rebank_detff_*): the pair made of its parts
pairs_of     = $(foreach p,$(PULSE_PAIRS),$(if $(call compose_parts,$(1)),$(if $(filter-out $(call compose_parts,$(1)),$(subst __, ,$(p))),,$(p)),$(if $(filter $(1),$(subst __, ,$(p))),$(p))))
CLKQ_CELLS  := $(foreach c,$(VIEW_CELLS),$(if $(call spec_key,$(c),clkq_limit),$(c)))
PULSE_JOBS  ?= $(shell nproc)
PULSE_CODE  := flow/pulse.py flow/margin.py tests/cases/pulse/common.sp tests/cases/pulse/dpgen.sp tests/cases/pulse/latch.sp

.PHONY: margin-check pulse-sweep
margin-check: $(foreach p,$(PULSE_PAIRS),$(CHK)/margin/$(p).ok $(CHK)/margin/$(p)_damage.ok) \
              $(foreach c,$(VIEW_CELLS),$(if $(call spec_key,$(c),margin),build/margin/$(c).json)) \
              $(foreach c,$(CLKQ_CELLS),$(CHK)/clkq/$(c).ok)
.PRECIOUS: build/margin/pairs/%.tsv build/margin/%.json $(CHK)/margin/%.ok $(CHK)/clkq/%.ok

# $(1) generator, $(2) latch
define pair_rule
build/margin/pairs/$(1)__$(2).tsv: $(CHK)/$(1)/ext.ok $(CHK)/$(2)/ext.ok cells/$(1)/$(1).spec $(PULSE_CODE)
	@mkdir -p $$(@D); T=build/margin/pairs/$(1)__$(2).txt; \
	  python3 flow/pulse.py --dpgen build/ext/$(1)/$(1).pex.spice --plat build/ext/$(2)/$(2).pex.spice \
	    --spec cells/$(1)/$(1).spec --out build/pulse -j $(PULSE_JOBS) --quiet > $$$$T.tmp 2>&1; r=$$$$?; mv $$$$T.tmp $$$$T; \
	  grep -E '^PULSE (WORST|LOWEST|RANGE|VERDICT|ERROR)' $$$$T; \
	  [ $$$$r -le 1 ] && cp build/pulse/$(1)__$(2).tsv $$@
$(CHK)/margin/$(1)__$(2).ok: build/margin/pairs/$(1)__$(2).tsv flow/margin.py flow/pulse.py
	$$(call run,python3 flow/margin.py verdict build/margin/pairs/$(1)__$(2).tsv --txt build/margin/pairs/$(1)__$(2).txt)
$(CHK)/margin/$(1)__$(2)_damage.ok: $(CHK)/$(1)/ext.ok $(CHK)/$(2)/ext.ok cells/$(1)/$(1).spec cells/$(2)/$(2).spec $(PULSE_CODE)
	$$(call run,D=build/damage/margin/$(1)__$(2); rm -rf $$$$D; mkdir -p $$$$D; set -e; \
	  G=build/ext/$(1)/$(1).pex.spice; L=build/ext/$(2)/$(2).pex.spice; \
	  for k in gen latch; do \
	    if [ $$$$k = gen ]; then python3 flow/margin.py damage gen $$$$G cells/$(1)/$(1).spec $$$$D/gen.spice; g=$$$$D/gen.spice; l=$$$$L; \
	      name=pulse_collapsed; else python3 flow/margin.py damage latch $$$$L cells/$(2)/$(2).spec $$$$D/latch.spice; g=$$$$G; \
	      l=$$$$D/latch.spice; name=margin_short; fi; \
	    r=0; python3 flow/pulse.py --dpgen $$$$g --plat $$$$l --spec cells/$(1)/$(1).spec --corners tt --temps=27 --vdds 1.80 \
	      --out $$$$D/pulse_$$$$k -j $(PULSE_JOBS) --quiet > $$$$D/pulse_$$$$k.txt 2>&1 || r=$$$$?; \
	    grep -E '^PULSE (WORST|VERDICT)' $$$$D/pulse_$$$$k.txt; \
	    v=0; python3 flow/margin.py verdict $$$$D/pulse_$$$$k/$(1)__$(2).tsv --grid tt:27:1.80 || v=$$$$?; \
	    if [ $$$$r -eq 1 ] && [ $$$$v -eq 1 ]; then echo "CAUGHT $(1)__$(2) $$$$name by pulse"; \
	    else echo "MISSED $(1)__$(2) $$$$name by pulse (pulse.py rc=$$$$r, margin.py verdict rc=$$$$v)"; false; fi; done)
endef
$(foreach p,$(PULSE_PAIRS),$(eval $(call pair_rule,$(firstword $(subst __, ,$(p))),$(lastword $(subst __, ,$(p))))))

define margin_json_rule
build/margin/$(1).json: $(foreach p,$(call pairs_of,$(1)),build/margin/pairs/$(p).tsv) cells/$(1)/$(1).spec flow/margin.py flow/ngdeck.py
	@mkdir -p $$(@D); python3 flow/margin.py json $(1) --out $$@ $$(filter %.tsv,$$^)
endef
$(foreach c,$(VIEW_CELLS),$(if $(call spec_key,$(c),margin),$(eval $(call margin_json_rule,$(c)))))

# ---- CLK->Q against the kit's dfxtp_1 (cells with a clkq_limit spec key) ------------------------------
$(CHK)/clkq/%.ok: $(CHK)/%/ext.ok $(CHK)/sky130_fd_sc_hd__dfxtp_1/ext.ok tests/cases/%.sp tests/cases/sky130_fd_sc_hd__dfxtp_1.sp \
                  flow/clkq.py flow/sim.py cells/$$*/$$*.spec
	$(call run,python3 flow/clkq.py build/ext/$*/$*.pex.spice --cell $* --corner ss --limit $(call spec_key,$*,clkq_limit) --out build/clkq)

# ---- delay_l sweep on generated and extracted layouts (make pulse-sweep; not part of make test) --------
# Each point is a full generator run (`--set delay_l=L`, at the spec's sites, else one or two sites wider: a
# longer delay inverter may not fit; the report's sites column says), its extraction, LVS against the CDL resolved
# with that L, and then flow/pulse.py --sweep over the full grid with the generator's first margin latch.
PULSE_SWEEP_L ?= 0.5 0.6 0.7 0.8 1.0
SWEEP_GENS    ?= $(PULSE_GENS)
define sweep_rule
build/sweep/$(1)/dl$(2)/gds/$(1).gds: cells/$(1)/$(1).cdl cells/$(1)/$(1).spec $(REBANK)
	@mkdir -p $$(@D); s=$$$$(sed -n 's/^[[:space:]]*sites[[:space:]]*=[[:space:]]*\([0-9]*\).*/\1/p' cells/$(1)/$(1).spec); \
	  for w in $$$$s $$$$((s + 1)) $$$$((s + 2)); do \
	    /usr/bin/time -f "SWEEP_GEN $(1) delay_l=$(2) sites=$$$$w wall=%es" $(REBANK) build $(1) --set delay_l=$(2) --set sites=$$$$w \
	      --build build/sweep/$(1)/dl$(2) --lef build/sweep/$(1)/dl$(2)/lef > build/sweep/$(1)/dl$(2)/gen.log 2>&1; r=$$$$?; \
	    tail -2 build/sweep/$(1)/dl$(2)/gen.log; [ $$$$r -eq 0 ] && break; \
	  done; exit $$$$r
build/sweep/$(1)/dl$(2)/ext/$(1).pex.spice: build/sweep/$(1)/dl$(2)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/$(1).spec \
    flow/magic_ext.tcl flow/lvs.sh flow/cdl_resolve.py flow/measure.py
	@mkdir -p $$(@D); D=build/sweep/$(1)/dl$(2); \
	  sed 's/^\([[:space:]]*delay_l[[:space:]]*=\).*/\1 $(2)/' cells/$(1)/$(1).spec > $$$$D/ext/$(1).spec && \
	  python3 flow/cdl_resolve.py cells/$(1)/$(1).cdl $$$$D/ext/$(1).spec $$$$D/ext/$(1).ref.cdl && \
	  CELL=$(1) GDS=$$< REF=$$$$D/ext/$(1).ref.cdl OUT=$$$$D/ext flow/magic.sh flow/magic_ext.tcl $$$$D/ext/magic_ext.log MAGIC_EXT && \
	  flow/lvs.sh $(1) $$$$D/ext/$(1).lvs.spice $$$$D/ext/$(1).ref.cdl $$$$D/ext
endef
$(foreach g,$(SWEEP_GENS),$(foreach l,$(PULSE_SWEEP_L),$(eval $(call sweep_rule,$(g),$(l)))))
sweep_latch = $(firstword $(filter $(VIEW_CELLS),$(call spec_list,$(1),margin_latches)))
define sweep_run_rule
build/sweep/$(1)/sweep.txt: $(foreach l,$(PULSE_SWEEP_L),build/sweep/$(1)/dl$(l)/ext/$(1).pex.spice) $(CHK)/$(call sweep_latch,$(1))/ext.ok $(PULSE_CODE)
	python3 flow/pulse.py --sweep $(foreach l,$(PULSE_SWEEP_L),dl$(l)=build/sweep/$(1)/dl$(l)/ext/$(1).pex.spice) \
	  --plat build/ext/$(call sweep_latch,$(1))/$(call sweep_latch,$(1)).pex.spice --spec cells/$(1)/$(1).spec \
	  --out build/pulse -j $(PULSE_JOBS) --quiet > $$@.tmp 2>&1; r=$$$$?; mv $$@.tmp $$@; grep '^PULSE SWEEP' $$@; [ $$$$r -eq 0 ]
endef
$(foreach g,$(SWEEP_GENS),$(eval $(call sweep_run_rule,$(g))))
pulse-sweep: reports/pulse-sweep.md
reports/pulse-sweep.md: $(foreach g,$(SWEEP_GENS),build/sweep/$(g)/sweep.txt) flow/margin.py
	python3 flow/margin.py sweep-report --out $@ $(foreach g,$(SWEEP_GENS),$(g)=build/sweep/$(g)/sweep.txt)
.PRECIOUS: build/sweep/%.gds build/sweep/%.pex.spice build/sweep/%/sweep.txt
