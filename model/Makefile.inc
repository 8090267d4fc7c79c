# ==============================================================================
# Makefile.inc : model parameters at typical and long model records
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
SIGNOFF   ?= signoff

MODEL_RUN := $(BUILD_DIR)/signoff/conquad.sim.model/spec/model/typ

.PHONY: model-params model-records

# The committed package is the typical corner's, as the model bench writes it.
model-params: seq layout
	$(SIGNOFF) sim signoff/conquad.toml model --corner typ
	cp $(MODEL_RUN)/conquad_params.sv model/conquad_params.sv

# Full linearity curve, a long spectrum and the main function at other phases
# and frequencies, on the committed package. doc/model-records.md quotes the run.
model-records:
	$(PYTHON) model/records.py --out $(BUILD_DIR)/model
