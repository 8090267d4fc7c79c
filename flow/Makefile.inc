# ==============================================================================
# Makefile.inc : sequencer through the kit's OpenROAD flow
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
FLOW_WORK ?= $(BUILD_DIR)/flow

.PHONY: flow

# The run starts from a clean work folder, so it always repeats in full.
flow:
	flow/run_flow.sh $(FLOW_WORK)
	$(PYTHON) flow/figures.py $(FLOW_WORK)
