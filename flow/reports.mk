# flow/reports.mk -- the committed reports that CI writes again in every run (included by the top Makefile after
# flow/margin.mk; uses checks.mk's `run`, char.mk's kit characterization and margin.mk's pulse pairs).
#
#   make reports              build/reports/R.md for every R in REPORTS, each copied to reports/R.md when it differs
#                             (commit them).  No rule makes reports/R.md itself: a check that reads it could
#                             otherwise have make copy the run's page over it first and compare it with itself.
#   make reports-check        every check below (tests/run.sh stage reports)
#     build/check/reports/R.ok          the committed reports/R.md equals build/reports/R.md of this run
#                                       (flow/committed.py)
#     build/check/reports/R_damage.ok   fixed damages of a copy of reports/R.md (tests/committed_damage.py): each copy
#                                       must fail the same check, on exactly the lines it changed
#
#   inv       rebank_inv_1/_2 next to the kit's inv_1/_2 at tt and ss: the sign-off simulations (flow/report_inv.py)
#   pulse     the pulse family against the kit's dfxtp_1/dlxtp_1 at tt and ss, and the pulse margins of margin-check
#             (flow/report_pulse.py)
#   char_kit  the kit's dlxtp_1, dfxtp_1 and inv_1 through our characterization, beside the kit's Liberty
#             (flow/report_char.py; the JSONs are the datasheets' kit peers)
# reports/pulse-sweep.md is not one of them: `make pulse-sweep` (flow/margin.mk) draws, extracts and checks a
# generator per delay_l point, which does not fit in CI's time; the page names the commit it was made at, and the
# run lists it as a skipped check (README).

REPORTS      := inv pulse char_kit
INV_CELLS    := rebank_inv_1 rebank_inv_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
REPORT_KIT   := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
KIT_CHAR     ?= sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__inv_1
# the damages each report's copy must be caught with (tests/committed_damage.py report KIND)
REPORT_DAMAGE_inv      := inv_fall_halved
REPORT_DAMAGE_pulse    := pulse_margin_doubled pulse_clkq_halved
REPORT_DAMAGE_char_kit := char_kit_ours_halved

.PHONY: reports reports-check
reports: $(foreach r,$(REPORTS),build/reports/$(r).md)
	@for r in $(REPORTS); do cmp -s build/reports/$$r.md reports/$$r.md || \
	  { cp build/reports/$$r.md reports/$$r.md.tmp && mv reports/$$r.md.tmp reports/$$r.md && echo "updated reports/$$r.md"; }; done

reports-check: $(foreach r,$(REPORTS),$(CHK)/reports/$(r).ok $(CHK)/reports/$(r)_damage.ok)
.PRECIOUS: build/reports/%.md $(CHK)/reports/%.ok

# ---- the reports ---------------------------------------------------------------------------------------
build/reports/inv.md: flow/report_inv.py $(foreach c,$(INV_CELLS),$(foreach k,tt ss,$(CHK)/$(c)/sim_$(k).ok)) \
                      $(foreach c,$(filter rebank_%,$(INV_CELLS)),build/stats/$(c).txt)
	@mkdir -p $(@D); python3 flow/report_inv.py --out $@

build/reports/pulse.md: flow/report_pulse.py flow/measure.py flow/ngdeck.py tests/cases/pulse/det_pair.spec $(CELL_LIST) \
                        $(foreach c,$(VIEW_CELLS) $(REPORT_KIT),$(CHK)/$(c)/ext.ok) \
                        $(foreach p,$(PULSE_PAIRS),build/margin/pairs/$(p).tsv)
	@mkdir -p $(@D)
	+python3 flow/report_pulse.py --out $@ --pairs "$(PULSE_PAIRS)" \
	  --margins $(foreach p,$(PULSE_PAIRS),build/margin/pairs/$(p).txt)

build/reports/char_kit.md: $(foreach c,$(KIT_CHAR),$(foreach k,tt ss,build/char/$(c)/$(k).json)) flow/report_char.py \
                           flow/lib_check.py flow/liberty.py flow/measure.py flow/ngdeck.py
	@mkdir -p $(@D)
	+python3 flow/report_char.py --out $@ $(foreach c,$(KIT_CHAR),$(foreach k,tt ss,build/char/$(c)/$(k).json))

# ---- the checks ----------------------------------------------------------------------------------------
$(CHK)/reports/%.ok: build/reports/%.md $$(wildcard reports/$$*.md) flow/committed.py
	$(call run,python3 flow/committed.py REPORT reports/$*.md $< "make reports")

# Each damaged copy must fail the check that passed on the committed file, on exactly the lines it changed
# (tests/committed_damage.py --check).
$(CHK)/reports/%_damage.ok: $(CHK)/reports/%.ok build/reports/%.md tests/committed_damage.py flow/committed.py
	$(call run,set -e; for k in $(REPORT_DAMAGE_$*); do \
	  python3 tests/committed_damage.py report $$k reports/$*.md build/damage/reports/$*.$$k.md \
	    --check REPORT build/reports/$*.md "make reports" "$* $$k by committed"; done)
