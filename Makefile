# ==============================================================================
# Makefile : build, sign-off and tests of the CONQUAD macro
# ==============================================================================

BUILD_DIR ?= build
PYTHON    ?= python3
SIGNOFF   ?= signoff

.PHONY: all signoff test generated clean trade crossings

all: seq layout

include rtl/Makefile.inc
include layout/Makefile.inc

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

clean:
	rm -rf $(BUILD_DIR)
