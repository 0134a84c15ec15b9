# Rebank: build the cell library and run the tests.
#
#   make                  check tools, build the generator, generate every cell in cells/*/
#   make -j$(nproc) test  run every test (tests/run.sh); ends with "N passed, N failed"
#   make reports/inv.md   inverter report (ours vs the kit, tt and ss) from one sign-off run
#   make check-tools      only the tool check
#   make lib              Liberty for every cell, tt and ss (lib/rebank__*.lib); make corners: all six
#   make datasheets       docs/datasheets/C.md (commit them) and build/png/C.png (flow/views.mk)
#   make margin-check     pulse margins of the generator+latch pairs on the extracted netlists (flow/margin.mk)
#   make pulse-sweep      reports/pulse-sweep.md (delay_l sweep on generated layouts; long)
#   make reports/pulse.md the pulse family against the kit's dfxtp_1/dlxtp_1
#
# A cell C is a folder cells/C/ holding C.cdl and C.spec; new folders are picked up automatically.
# Outputs: build/{gds,mag,stats}/ (git-ignored) and lef/C.lef (committed).

SHELL  := bash
CELLS  := $(patsubst cells/%/,%,$(wildcard cells/*/))
# The cell list as a file that changes only when a cell folder comes or goes: what is merged over all cells
# (the Liberty files) depends on it, so a removed cell leaves no stale entry.
CELL_LIST := build/cells.list
$(shell mkdir -p build; echo $(CELLS) | cmp -s - $(CELL_LIST) || echo $(CELLS) > $(CELL_LIST))
REBANK := target/release/rebank
TOOLS  := cargo magic netgen ngspice klayout openroad iverilog

# ngspice is built with OpenMP: with more ngspice processes than CPUs (make -j plus sim.py's parallel
# corners) the idle OpenMP threads spin and a 3 s simulation took 100-150 s on 2 CPUs.  Passive waiting
# gives the same results (compared .meas values) in normal time.
export OMP_WAIT_POLICY ?= passive

.DEFAULT_GOAL := all
.PHONY: all check-tools z3 test clean

all: $(foreach c,$(CELLS),build/gds/$(c).gds)

# ---- tools -------------------------------------------------------------------------------------
# Checked when the Makefile is read, so any goal (except clean) stops at once with one line, e.g.
#   Makefile:NN: *** required tool 'magic' is not on PATH.  Stop.
MISSING_TOOL := $(firstword $(foreach t,$(TOOLS),$(if $(shell command -v $(t) 2>/dev/null),,$(t))))
ifneq ($(MISSING_TOOL),)
ifneq ($(MAKECMDGOALS),clean)
$(error required tool '$(MISSING_TOOL)' is not on PATH)
endif
endif

check-tools:
	@echo "tools found: $(TOOLS)"

# the z3 crate links the system libz3 (Debian package libz3-dev)
z3:
	@if [ ! -f /usr/include/z3.h ]; then \
	  echo "make: /usr/include/z3.h missing: installing libz3-dev"; \
	  sudo=; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	  $$sudo apt-get update -qq && $$sudo apt-get install -y -qq libz3-dev; \
	fi

# ---- the generator -----------------------------------------------------------------------------
RUST_SRC := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

$(REBANK): $(RUST_SRC) | z3
	cargo build --release
	@touch $@

# ---- cells: one generator run writes all four views ---------------------------------------------
# A composite cell (spec key `compose = PART[:SUFFIX][:mirror] ...`) is drawn from its parts as their builds drew
# them (their records, build/drawn/PART.txt, written with their stats): the parts are built first.
compose_parts  = $(foreach p,$(shell sed -n 's/^[[:space:]]*compose[[:space:]]*=\([^#]*\).*/\1/p' cells/$(1)/$(1).spec 2>/dev/null),$(firstword $(subst :, ,$(p))))
compose_inputs = $(foreach p,$(call compose_parts,$(1)),build/stats/$(p).txt)
.SECONDEXPANSION:
build/gds/%.gds build/mag/%.mag lef/%.lef build/stats/%.txt: cells/$$*/$$*.cdl cells/$$*/$$*.spec $$(call compose_inputs,$$*) $(REBANK)
	$(REBANK) build $*

.PRECIOUS: build/gds/%.gds build/mag/%.mag lef/%.lef build/stats/%.txt

# a cell folder without its CDL or spec: say so (instead of make's "No rule to make target")
cells/%.cdl cells/%.spec:
	@echo "make: error: $@ is missing (a cell folder cells/C/ needs C.cdl and C.spec)" >&2; exit 1

# ---- sign-off rules (build/check/C/*.ok); their GDS prerequisite is made by the rule above -------
include flow/checks.mk

# ---- characterization and Liberty (make lib, make corners, make lib-check, make char-kit) ----------
include flow/char.mk

# ---- views: datasheets, all-cell array, model arcs, logic faults (make datasheets, make views-check) -
include flow/views.mk

# ---- the pulse family: margins on the extracted netlists, delay_l sweep, CLK->Q, reports/pulse.md ---------
include flow/margin.mk

# ---- tests and reports ---------------------------------------------------------------------------
# tests/run.sh runs `make all` itself (as its first stage), then every test; "+" shares the jobserver
test:
	+@tests/run.sh

# inverter report: the four cells' tt/ss sims are re-run together, so every figure comes from one run
INV_CELLS := rebank_inv_1 rebank_inv_2 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
INV_SIMS  := $(foreach c,$(INV_CELLS),$(foreach k,tt ss,build/check/$(c)/sim_$(k).ok))
reports/inv.md: flow/report_inv.py flow/sim.py $(foreach c,$(INV_CELLS),tests/cases/$(c).sp) \
                $(foreach c,rebank_inv_1 rebank_inv_2,build/gds/$(c).gds build/stats/$(c).txt)
	rm -f $(INV_SIMS)
	+$(MAKE) --no-print-directory $(INV_SIMS)
	python3 flow/report_inv.py --out $@

clean:
	rm -rf build
