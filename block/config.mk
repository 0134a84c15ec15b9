# block/config.mk: rebank_regfile, the Rebank block for OpenROAD-flow-scripts (README.md here).
# The Rebank lines are those of docs/using-rebank.md itself: flow/orfs/doc_config.py writes its make blocks to a
# fragment, which the caller passes as DOC_CONFIG, with REBANK set to the Rebank checkout.
ifeq ($(wildcard $(DOC_CONFIG)),)
$(error DOC_CONFIG '$(DOC_CONFIG)' is not a file: write it with flow/orfs/doc_config.py docs/using-rebank.md FILE and pass DOC_CONFIG=FILE)
endif
include $(DOC_CONFIG)
ifeq ($(ADDITIONAL_GDS),)
$(error REBANK '$(REBANK)' holds no build/gds/rebank_*.gds: set REBANK to a Rebank checkout where make has run)
endif

export DESIGN_NAME      = rebank_regfile
export DESIGN_NICKNAME  = rebank_regfile
export VERILOG_FILES    = $(DESIGN_DIR)/rebank_regfile.v
export SDC_FILE         = $(DESIGN_DIR)/constraint.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
