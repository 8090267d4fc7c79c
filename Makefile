# ==============================================================================
# Makefile : build, sign-off and tests of the CONQUAD macro
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
SIGNOFF   ?= signoff

.PHONY: all signoff test generated clean trade crossings plots integration iq-records

all: seq layout

include rtl/Makefile.inc
include tb/Makefile.inc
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
# doc/trade-study.md and doc/crossings.md quote with the run.  The crossings
# run ends with the wake-up mismatch samples at one crossing, and exits
# non-zero when a row is not met or a sample gives no value.

trade: all
	$(PYTHON) benches/trade.py

crossings: all
	$(PYTHON) benches/crossings.py

# The integrator records run under benches/integration.toml, whose own name
# keeps their run folders apart from sign-off's, and write doc/integration.md.
# The script exits non-zero when an item is not decided.

integration: all
	$(PYTHON) benches/integration.py

# The I/Q phase spread and crosstalk records run under benches/iq_records.toml
# on the analog top held ready, and write doc/iq-records.md.  The script
# exits non-zero when an item is not decided.

iq-records: all
	$(PYTHON) benches/iq_records.py

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Each bench runs under a configuration named plots, so that its run folders
# don't collide with sign-off's. signoff sim exits 1 where a row bound to
# another corner is judged at this one, so its exit status is not used, and
# cp stops the target on any record that a run did not write.

PLOT_CONFIG  := $(BUILD_DIR)/plots/plots.toml
PLOT_RUNS    := $(BUILD_DIR)/signoff/plots.sim
PLOT_RECORDS := $(BUILD_DIR)/plots/records

plots: all
	rm -rf $(PLOT_RECORDS)
	mkdir -p $(PLOT_RECORDS)
	{ echo 'name = "plots"'; cat signoff/conquad.toml; } > $(PLOT_CONFIG)
	for corner in typ slow fast; do \
	    $(SIGNOFF) sim $(PLOT_CONFIG) linearity --corner $$corner > $(BUILD_DIR)/plots/linearity_$$corner.log || true; \
	    cp $(PLOT_RUNS).linearity/spec/linearity/$$corner/linearity.dat $(PLOT_RECORDS)/linearity_$$corner.dat; \
	done
	$(SIGNOFF) sim $(PLOT_CONFIG) wakeup --corner typ > $(BUILD_DIR)/plots/wakeup.log || true
	cp $(PLOT_RUNS).wakeup/spec/wakeup/typ/wakeup.dat $(PLOT_RECORDS)/wakeup_typ.dat
	$(SIGNOFF) sim $(PLOT_CONFIG) noise --corner typ > $(BUILD_DIR)/plots/noise.log || true
	cp $(PLOT_RUNS).noise/spec/noise/typ/noise.dat $(PLOT_RECORDS)/noise_typ.dat
	$(PYTHON) doc/plots.py $(PLOT_RECORDS)

clean:
	rm -rf $(BUILD_DIR)
