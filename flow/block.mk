# flow/block.mk -- the block of block/ through OpenROAD-flow-scripts, configured with docs/using-rebank.md's own
# make lines (included by the Makefile).
#
#   make block-check   build/check/block/hooks.ok: the block taken through synth, floorplan, place and cts (every
#                      hook and setting of the document's make blocks acts by then), and every hook seen to run
#                      with the Rebank instances it must hold (flow/orfs/block_hooks.py)
#
# The document's make blocks become build/block/doc_config.mk (flow/orfs/doc_config.py, which refuses a line that
# make would read otherwise than it shows); block/config.mk includes that file, with REBANK this checkout.  A run
# starts in an empty build/block/run (WORK_HOME): ORFS's own dependencies never mix two runs.  ORFS's make runs
# alone, without this make's flags (-j: its rules for 2_floorplan.sdc miss a file another rule writes as a side
# effect, so it stops under -j2; -k, the variables of the command line); place runs on one thread (global
# placement of a small block is many times slower on several: shared/notes/block-flow.md, section 3).
BLOCK_DESIGN  := rebank_regfile
BLOCK_RUN     := build/block/run
BLOCK_DOC_MK  := build/block/doc_config.mk
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_LOGS    := $(BLOCK_RUN)/logs/sky130hd/$(BLOCK_DESIGN)/base
BLOCK_INPUTS  := $(wildcard block/*) $(BLOCK_DOC_MK) $(foreach c,$(CELLS),lef/$(c).lef build/gds/$(c).gds) \
                 $(wildcard lib/rebank__*.lib) flow/orfs/rebank_pulse_place.tcl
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

block-check: $(CHK)/block/hooks.ok
