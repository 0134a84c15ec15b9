# Rebank: build the cell library and run the tests.
#
#   make                  check tools, build the generator, generate every cell in cells/*/ and its CDL view
#   make -j$(nproc) test  run every test (tests/run.sh); ends with "N passed, N failed"
#   make check-tools      only the tool check
#   make lib              Liberty for every cell at all six corners (lib/rebank__*.lib)
#   make datasheets       docs/datasheets/C.md (commit them) and build/png/C.png (flow/views.mk)
#   make models           the specify numbers of cells/C/C.v from the tt Liberty (commit them; flow/views.mk)
#   make margin-check     pulse margins of the generator+latch pairs on the extracted netlists (flow/margin.mk)
#   make reports          reports/inv.md, pulse.md, char_kit.md (flow/reports.mk); CI writes them again
#   make pulse-sweep      reports/pulse-sweep.md (delay_l sweep on generated layouts; long, not in CI)
#   make unmet            reports/unmet.md, what is not met yet, from the last make test's results
#   make layout-digests   reports/layout-digests.txt, the GDS and .mag digests the last make test built
#
# A cell C is a folder cells/C/ holding C.cdl and C.spec; new folders are picked up automatically.
# Outputs: build/{gds,mag,stats}/ (git-ignored), lef/C.lef and cdl/C.cdl (committed; cdl/C.cdl is C.cdl with
# every {name} filled in from C.spec, what netgen and Magic read: its rule is in flow/checks.mk).

SHELL  := bash
CELLS  := $(patsubst cells/%/,%,$(wildcard cells/*/))
# The cell list as a file that changes only when a cell folder comes or goes: what is merged over all cells
# (the Liberty files) depends on it, so a removed cell leaves no stale entry.
CELL_LIST := build/cells.list
$(shell mkdir -p build; echo $(CELLS) | cmp -s - $(CELL_LIST) || echo $(CELLS) > $(CELL_LIST))
REBANK := target/release/rebank
TOOLS  := cargo magic netgen ngspice klayout openroad sta iverilog yosys

.DEFAULT_GOAL := all
.PHONY: all check-tools deps test unmet layout-digests clean

all: $(foreach c,$(CELLS),build/gds/$(c).gds cdl/$(c).cdl)

# ---- tools -------------------------------------------------------------------------------------
# Checked when the Makefile is read, so any goal (except clean) stops at once with one line, e.g.
#   Makefile:NN: *** required tool 'magic' is not on PATH.  Stop.
MISSING_TOOL := $(firstword $(foreach t,$(TOOLS),$(if $(shell command -v $(t) 2>/dev/null),,$(t))))

# rustup's cargo and rustc look for their toolchain under RUSTUP_HOME (default ~/.rustup).  With a home folder
# that has none (a fresh user, CI's empty HOME) use the machine's toolchains in /root/.rustup; the crates then
# come from the registry into a fresh CARGO_HOME.
ifeq ($(RUSTUP_HOME),)
ifeq ($(wildcard $(HOME)/.rustup/toolchains/*/bin/cargo),)
ifneq ($(wildcard /root/.rustup/toolchains/*/bin/cargo),)
export RUSTUP_HOME := /root/.rustup
endif
endif
endif
# A toolchain that cargo can use, new enough for the z3 crate (Debian 13's own rustc is 1.85).  Asked once: the
# answer is exported, so the sub-makes (tests/run.sh asks make -q many times) inherit it.
RUST_MIN := 1.88
ifeq ($(REBANK_RUSTC),)
export REBANK_RUSTC := $(shell rustc --version 2>/dev/null | sed -n 's/^rustc \([0-9]*\.[0-9]*\)\..*/\1/p')
endif

ifneq ($(MAKECMDGOALS),clean)
ifneq ($(MISSING_TOOL),)
$(error required tool '$(MISSING_TOOL)' is not on PATH)
endif
# The flow is written for sky130A (its rule names, models and kit cells); another kit name stops here.
ifneq ($(filter-out sky130A,$(PDK)),)
$(error PDK is '$(PDK)': Rebank is made for sky130A only (unset PDK or set PDK=sky130A))
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice),)
$(error no sky130A under PDK_ROOT '$(PDK_ROOT)' (set PDK_ROOT to the folder holding sky130A))
endif
ifeq ($(REBANK_RUSTC),)
$(error rustc found no toolchain (rustup: set RUSTUP_HOME to a folder that holds one))
endif
ifneq ($(firstword $(shell printf '%s\n' $(RUST_MIN) $(REBANK_RUSTC) | sort -V)),$(RUST_MIN))
$(error rustc $(REBANK_RUSTC) is older than $(RUST_MIN), which the z3 crate needs (use rustup's stable))
endif
endif

check-tools:
	@echo "tools found: $(TOOLS); PDK_ROOT=$(PDK_ROOT) (sky130A); rustc $(REBANK_RUSTC)"

# Debian packages a fresh machine may lack (libz3-dev, a linker, ...): flow/deps.sh installs them
deps:
	@flow/deps.sh

# ---- the generator -----------------------------------------------------------------------------
RUST_SRC := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

$(REBANK): $(RUST_SRC) | deps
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

# ---- characterization and Liberty (make lib, make lib-check) ---------------------------------------
include flow/char.mk

# ---- views: datasheets, all-cell array, models, logic faults (make datasheets, make models, make views-check) -
include flow/views.mk

# ---- the pulse family: margins on the extracted netlists, delay_l sweep, CLK->Q ---------------------------
include flow/margin.mk

# ---- the reports CI writes again (make reports, make reports-check) --------------------------------------
include flow/reports.mk

# ---- the block of block/ through OpenROAD-flow-scripts with docs/using-rebank.md's lines (make block-check) ----
include flow/block.mk

# ---- tests and reports ---------------------------------------------------------------------------
# tests/run.sh runs `make all` itself (as its first stage), then every test; "+" shares the jobserver
test:
	+@tests/run.sh

# The list of what is not met yet, from the last `make test`'s results (every test run writes build/unmet.md and
# checks it against the committed copy): commit reports/unmet.md after a change that moves a row.
unmet:
	python3 flow/unmet.py --results build/test/results.txt --out reports/unmet.md

# The digests of the GDS and Magic views as the last `make test` built them (tests/run.sh writes build/layout-digests.txt):
# commit reports/layout-digests.txt after a change of the generator or a cell, as the LEF views
layout-digests:
	@test -s build/layout-digests.txt || { echo "no build/layout-digests.txt: run make test first" >&2; exit 1; }
	cp build/layout-digests.txt reports/layout-digests.txt

clean:
	rm -rf build
