# flow/char.mk -- characterization and Liberty (included by the top Makefile after flow/checks.mk).
#
#   make lib                  characterize every cell in cells/*/ at LIB_CORNERS (all six: tt ss ff ssn40 fs
#                             sf), write build/lib/rebank__<corner>.lib and copy them to lib/ (commit them)
#   make lib-check            (a)-(d), the power check and the damaged copies for LIB_CORNERS:
#                             build/check/lib_<corner>/*.ok
#                             (tests/run.sh stage liberty: every corner, so every committed lib/ file is held)
#   make reports              also the kit dlxtp_1/dfxtp_1 (and inv_1) characterized the same way, tt and ss,
#                             and reports/char_kit.md (side by side with the kit's Liberty; flow/reports.mk)
#   make build/char/C/K.json  one cell at one corner
#
# A cell's Liberty class and behaviour come from its spec (flow/measure.py, flow/README-char.md).
# build/char/C/K.json depends on the cell's extraction, its spec and the characterization scripts;
# every ngspice deck is cached by content under build/char/cache, so an unchanged cell costs nothing.
# Recipes that run ngspice are marked `+` so that flow/char.py can take extra decks from make's
# jobserver.  lib/*.lib are written only by `make lib`, never by a check: check (c) compares the committed
# lib/ file with the regenerated build/lib/ one.

ALL_CORNERS  := tt ss ff ssn40 fs sf
LIB_CORNERS  ?= $(ALL_CORNERS)
CHAR_CELLS   ?= $(notdir $(patsubst %/,%,$(wildcard cells/*/)))
libname_tt    := tt_027C_1v80
libname_ss    := ss_125C_1v60
libname_ff    := ff_n40C_1v95
libname_ssn40 := ss_n40C_1v60
libname_fs    := fs_027C_1v80
libname_sf    := sf_027C_1v80
CHAR_CODE    := flow/char.py flow/measure.py flow/ngdeck.py
# check (b), the Liberty against a simulation of its own (flow/lib_resim.py), runs at these corners; make test lists
# the others as skipped (its decks cost about 2 CPU minutes per corner)
RESIM_CORNERS ?= tt ss
RESIM_KINDS  := delay transition power capacitance constraint
LIBCHK       := build/check/lib

.PHONY: lib lib-check
lib: $(foreach k,$(LIB_CORNERS),build/lib/rebank__$(libname_$(k)).lib)
	@mkdir -p lib && for f in $^; do cmp -s $$f lib/$$(basename $$f) || { cp $$f lib/$$(basename $$f).tmp && mv lib/$$(basename $$f).tmp lib/$$(basename $$f) && echo "updated lib/$$(basename $$f)"; }; done

lib-check: $(foreach k,$(LIB_CORNERS),$(foreach t,sta power equal damage_sta damage_power damage_equal $(if $(filter $(k),$(RESIM_CORNERS)),interp damage_interp),$(LIBCHK)_$(k)/$(t).ok))

.PRECIOUS: $(foreach k,$(ALL_CORNERS),build/char/%/$(k).json build/lib/rebank__$(libname_$(k)).lib)

# ---- one cell, one corner --------------------------------------------------------------------------
define char_rule
build/char/%/$(1).json: build/check/%/ext.ok cells/$$$$*/$$$$*.spec $(CHAR_CODE)
	+@mkdir -p $$(@D); python3 flow/char.py $$* $(1) --out $$@ 2> >(tee $$@.progress.log >&2) | tee $$@.log; \
	  r=$$$${PIPESTATUS[0]}; [ $$$$r -eq 0 ] || { tail -3 $$@.progress.log; exit 1; }
build/char/sky130_fd_sc_hd__%/$(1).json: build/check/sky130_fd_sc_hd__%/ext.ok flow/kitspec/sky130_fd_sc_hd__%.spec $(CHAR_CODE)
	+@mkdir -p $$(@D); python3 flow/char.py sky130_fd_sc_hd__$$* $(1) --spec flow/kitspec/sky130_fd_sc_hd__$$*.spec \
	  --out $$@ 2> >(tee $$@.progress.log >&2) | tee $$@.log; r=$$$${PIPESTATUS[0]}; [ $$$$r -eq 0 ] || { tail -3 $$@.progress.log; exit 1; }
build/lib/rebank__$(libname_$(1)).lib: $(foreach c,$(CHAR_CELLS),build/char/$(c)/$(1).json lef/$(c).lef) flow/liberty.py $(CELL_LIST)
	@mkdir -p $$(@D); python3 flow/liberty.py --corner $(1) --out $$@ $(foreach c,$(CHAR_CELLS),build/char/$(c)/$(1).json)
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call char_rule,$(k))))

# ---- checks on the Liberty of one corner (stamps via checks.mk's `run`) -----------------------------
CHAR_SPECS := $(foreach c,$(CHAR_CELLS),cells/$(c)/$(c).spec)
define libcheck_rule
$(LIBCHK)_$(1)/sta.ok: build/lib/rebank__$(libname_$(1)).lib flow/lib_check.py $(CHAR_SPECS)
	$$(call run,python3 flow/lib_check.py sta $$< --cells $(CHAR_CELLS) --out build/libcheck/$(1)/sta)
# (b): the stamp says the check ran to its verdict lines (exit 0 or 1; make test judges each cell and kind, a listed
# miss among them: tests/misses.txt); a crash (exit 2 or more) writes none
$(LIBCHK)_$(1)/interp.ok: build/lib/rebank__$(libname_$(1)).lib flow/lib_check.py flow/lib_resim.py $(CHAR_SPECS) \
                          $(foreach c,$(CHAR_CELLS),build/check/$(c)/ext.ok)
	$$(call run,r=0; python3 flow/lib_check.py interp $$< --cells $(CHAR_CELLS) --out build/libcheck/$(1)/interp || r=$$$$?; \
	  [ $$$$r -le 1 ])
# (c): the committed file (no rule makes it) against the regenerated one
$(LIBCHK)_$(1)/equal.ok: build/lib/rebank__$(libname_$(1)).lib $$(wildcard lib/rebank__$(libname_$(1)).lib) flow/lib_check.py flow/committed.py
	$$(call run,python3 flow/lib_check.py equal lib/rebank__$(libname_$(1)).lib $$<)
# (d): a copy with every entry of one kind halved, per kind, must fail (b) on every cell that has such entries, on
# entries of that kind, by 40-60 % (compared with the records (b) wrote; the gate's just-past-the-limit cases are
# fixtures: tests/cases/gates/interp)
$(LIBCHK)_$(1)/damage_interp.ok: build/lib/rebank__$(libname_$(1)).lib $(LIBCHK)_$(1)/interp.ok flow/lib_check.py tests/lib_halved.py
	$$(call run,D=build/libcheck/$(1)/damage; mkdir -p $$$$D; set -e; for k in $(RESIM_KINDS); do \
	  python3 tests/lib_halved.py $$< $$$$D/halved_$$$$k.lib $$$$k; \
	  r=0; python3 flow/lib_check.py interp $$$$D/halved_$$$$k.lib --cells $(CHAR_CELLS) \
	    --sims 'build/libcheck/$(1)/interp/{cell}.sims.json' > $$$$D/interp_$$$$k.txt || r=$$$$?; \
	  for c in $(CHAR_CELLS); do \
	    l=$$$$(grep -m1 "^LIBCHECK interp $$$$c/$$$$k " $$$$D/interp_$$$$k.txt || true); \
	    if [ -z "$$$$l" ]; then echo "NA $$$$c/$$$$k halved by interp: the cell has no $$$$k entry"; \
	    elif [ $$$$r -eq 1 ] && grep -qE "^LIBCHECK interp $$$$c/$$$$k FAIL .*\\(([-+][4-5][0-9]|[-+]60)\\.[0-9]%\\)!" <<<"$$$$l"; \
	    then echo "CAUGHT $$$$c/$$$$k halved by interp"; else echo "MISSED $$$$c/$$$$k halved by interp"; false; fi; done; done)
# the sta check must fail on a copy without timing groups
$(LIBCHK)_$(1)/damage_sta.ok: build/lib/rebank__$(libname_$(1)).lib flow/lib_check.py $(CHAR_SPECS)
	$$(call run,D=build/libcheck/$(1)/damage; mkdir -p $$$$D; set -e; \
	  python3 flow/lib_check.py damage $$< --out $$$$D/timing.lib --kind timing; \
	  r=0; python3 flow/lib_check.py sta $$$$D/timing.lib --cells $(CHAR_CELLS) --out build/libcheck/$(1)/sta_damage > $$$$D/sta.txt || r=$$$$?; \
	  cat $$$$D/sta.txt; for c in $(CHAR_CELLS); do \
	    if [ $$$$r -eq 1 ] && grep -q "^LIBCHECK sta $$$$c FAIL .*no path" $$$$D/sta.txt; \
	    then echo "CAUGHT $$$$c no_timing by sta"; else echo "MISSED $$$$c no_timing by sta"; false; fi; done)
# the power a tool reads from the Liberty against the circuit under the same activities (flow/power_check.py; the
# cells whose input pins have an energy of their own); a copy with every output internal power doubled must fail it
# on every cell it checks (tests/power_damage.py; the gate's just-past-the-limit cases: tests/cases/gates/power)
$(LIBCHK)_$(1)/power.ok: build/lib/rebank__$(libname_$(1)).lib flow/power_check.py flow/lib_check.py $(CHAR_CODE) $(CHAR_SPECS) \
                         $(foreach c,$(CHAR_CELLS),build/check/$(c)/ext.ok)
	+$$(call run,python3 flow/power_check.py $$< --corner $(1) --cells $(CHAR_CELLS) --out build/libcheck/$(1)/power)
$(LIBCHK)_$(1)/damage_power.ok: build/lib/rebank__$(libname_$(1)).lib $(LIBCHK)_$(1)/power.ok flow/power_check.py tests/power_damage.py
	$$(call run,D=build/libcheck/$(1)/damage; mkdir -p $$$$D; set -e; \
	  python3 tests/power_damage.py $$< $$$$D/power.lib; \
	  r=0; python3 flow/power_check.py $$$$D/power.lib --corner $(1) --cells $(CHAR_CELLS) --out $$$$D/power \
	    --sims 'build/libcheck/$(1)/power/{cell}.power.json' > $$$$D/power.txt || r=$$$$?; \
	  cat $$$$D/power.txt; for c in $(CHAR_CELLS); do \
	    if l=$$$$(grep -m1 "^LIBCHECK power $$$$c NA " $$$$D/power.txt); then echo "NA $$$$c output_power_doubled by power $$$${l#*NA }"; \
	    elif [ $$$$r -eq 1 ] && grep -q "^LIBCHECK power $$$$c FAIL .*: off in" $$$$D/power.txt; \
	    then echo "CAUGHT $$$$c output_power_doubled by power"; else echo "MISSED $$$$c output_power_doubled by power"; false; fi; done)
# (c) must fail a copy of the committed file with rows of one delay table halved (rebank_plat_1, Q related to D,
# cell_rise at the input slews 0.2823 and 0.6507 ns: rows no datasheet reads), on exactly the lines it changed
$(LIBCHK)_$(1)/damage_equal.ok: $(LIBCHK)_$(1)/equal.ok build/lib/rebank__$(libname_$(1)).lib tests/committed_damage.py flow/committed.py
	$$(call run,python3 tests/committed_damage.py liberty lib/rebank__$(libname_$(1)).lib build/libcheck/$(1)/damage/committed.lib \
	  --cell rebank_plat_1 --pin Q --related D --table cell_rise --rows 5 6 \
	  --check LIBCHECK build/lib/rebank__$(libname_$(1)).lib "make lib" "halved_rows by equal")
endef
$(foreach k,$(ALL_CORNERS),$(eval $(call libcheck_rule,$(k))))
.PRECIOUS: $(foreach k,$(ALL_CORNERS),$(foreach t,sta interp power equal damage_interp damage_sta damage_power damage_equal,$(LIBCHK)_$(k)/$(t).ok))
