# ==============================================================================
# Makefile : build, sign-off and tests of the CONQUAD macro
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
SIGNOFF   ?= signoff

.PHONY: all signoff test generated clean trade crossings plots

all: seq layout

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc
include model/Makefile.inc

# committed generated files must equal a fresh build
generated: seq
	git diff --exit-code -- $(SEQ_CELLS)

signoff: all
	$(SIGNOFF) run signoff/conquad_core.toml
	$(SIGNOFF) run signoff/conquad.toml

test:
	$(PYTHON) -m unittest discover -s tests -v

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# Both run for many minutes and write their tables under build/, which
# doc/trade-study.md and doc/crossings.md quote with the run.

trade: all
	$(PYTHON) benches/trade.py

crossings: all
	$(PYTHON) benches/crossings.py

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Each bench runs under a configuration named plots, so that its run folders
# don't collide with sign-off's. signoff sim exits 1 where a row bound to
# another corner is judged at this one, so its exit status is not used.
# plots.py fails on any record that a run did not write.

PLOT_CONFIG := $(BUILD_DIR)/plots/plots.toml

plots: all
	mkdir -p $(BUILD_DIR)/plots/runs
	{ echo 'name = "plots"'; cat signoff/conquad.toml; } > $(PLOT_CONFIG)
	for corner in typ slow fast; do \
	    $(SIGNOFF) sim $(PLOT_CONFIG) linearity --corner $$corner > $(BUILD_DIR)/plots/linearity_$$corner.log || true; \
	done
	$(SIGNOFF) sim $(PLOT_CONFIG) wakeup --corner typ > $(BUILD_DIR)/plots/wakeup.log || true
	$(SIGNOFF) sim $(PLOT_CONFIG) noise --corner typ > $(BUILD_DIR)/plots/noise.log || true
	for bench in linearity wakeup noise; do \
	    ln -sfn ../../signoff/plots.sim.$$bench/spec/$$bench $(BUILD_DIR)/plots/runs/$$bench; \
	done
	$(PYTHON) doc/plots.py $(BUILD_DIR)/plots/runs

clean:
	rm -rf $(BUILD_DIR)
