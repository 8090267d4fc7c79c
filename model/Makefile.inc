# ==============================================================================
# Makefile.inc : model parameters, mismatch spreads and long model records
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
SIGNOFF   ?= signoff

MODEL_RUN := $(BUILD_DIR)/signoff/conquad.sim.model/spec/model/typ

.PHONY: model-params model-spreads model-records

# The committed package is the typical corner's, as the model bench writes it.
model-params: seq layout
	$(SIGNOFF) sim signoff/conquad.toml model --corner typ
	cp $(MODEL_RUN)/conquad_params.sv model/conquad_params.sv

# Offset and feedthrough spreads from the yield and feedthrough_mismatch
# benches' 40 samples at slow, under a configuration named spreads so that
# their run folders don't collide with sign-off's. signoff sim's exit status
# is not used, since a sample that misses its row still counts; spreads.py
# stops on any sample that a run did not write. Run model-params after it.
SPREAD_DIR    := $(BUILD_DIR)/spreads
SPREAD_CONFIG := $(SPREAD_DIR)/spreads.toml
SPREAD_RUNS   := $(BUILD_DIR)/signoff/spreads.sim
SPREAD_COMMIT  = $(shell git describe --always --dirty)

model-spreads: all
	rm -rf $(SPREAD_DIR)
	mkdir -p $(SPREAD_DIR)
	{ echo 'name = "spreads"'; cat signoff/conquad.toml; } > $(SPREAD_CONFIG)
	$(SIGNOFF) sim $(SPREAD_CONFIG) yield --corner slow -j 2 > $(SPREAD_DIR)/yield.log || true
	$(SIGNOFF) sim $(SPREAD_CONFIG) feedthrough_mismatch --corner slow -j 2 > $(SPREAD_DIR)/feedthrough.log || true
	$(PYTHON) model/spreads.py --corner slow --samples 40 \
	    --offset-runs $(SPREAD_RUNS).yield/spec/yield \
	    --feedthrough-runs $(SPREAD_RUNS).feedthrough_mismatch/spec/feedthrough_mismatch \
	    --run "make model-spreads on commit $(SPREAD_COMMIT)" --out model/spreads.toml

# Full linearity curve, a long spectrum and the main function at other phases
# and frequencies, on the committed package. doc/model-records.md quotes the run.
model-records:
	$(PYTHON) model/records.py --out $(BUILD_DIR)/model
