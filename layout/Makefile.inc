# ==============================================================================
# Makefile.inc : drawn core from its Magic script, layout plot
# ==============================================================================

BUILD_DIR  ?= build
MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_DIR := $(BUILD_DIR)/layout
CORE_TCL   := layout/conquad_core.tcl
CORE_MAG   := $(LAYOUT_DIR)/conquad_core.mag
CORE_GDS   := $(LAYOUT_DIR)/conquad_core.gds
CORE_PNG   := doc/conquad_core_layout.png

.PHONY: layout layout-png

layout: $(CORE_GDS)

# Magic exits 0 after a script error, so the log is searched as well, and it
# waits for commands on stdin once the script stops.
$(CORE_GDS): $(CORE_TCL)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_DIR)/magic.log 2>&1
	! grep -i "error\|problems occurred" $(LAYOUT_DIR)/magic.log
	test -s $(CORE_MAG) && test -s $@

$(CORE_MAG): $(CORE_GDS)

layout-png: $(CORE_GDS) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $(CORE_GDS) conquad_core $(CORE_PNG)
