# ==============================================================================
# Makefile.inc : sequencer bench around the model and reset test
# ==============================================================================

BUILD_DIR   ?= build
IVERILOG    ?= iverilog
PYTHON      ?= python3

LOGIC_DIR   := $(BUILD_DIR)/logic
CELL_MODELS  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQ_CELLS_V := $(BUILD_DIR)/conquad_seq_cells.v

LOGIC_BENCH := $(LOGIC_DIR)/conquad_seq_tb.vvp
RESET_RTL   := $(LOGIC_DIR)/conquad_seq_reset_rtl.vvp
RESET_CELLS := $(LOGIC_DIR)/conquad_seq_reset_cells.vvp
FLOP_LOADER := $(LOGIC_DIR)/conquad_seq_flops.svh

MODEL_SV    := model/conquad_params.sv model/conquad.sv

.PHONY: logic logic-bench logic-reset

# figures for signoff, failures and unknown_outputs
logic: $(LOGIC_BENCH) $(RESET_RTL) $(RESET_CELLS)
	$(PYTHON) tb/logic.py run --bench $(LOGIC_BENCH) --reset $(RESET_RTL) $(RESET_CELLS)

logic-bench: $(LOGIC_BENCH)
	vvp -n $<

logic-reset: $(RESET_RTL) $(RESET_CELLS)
	vvp -n $(RESET_RTL)
	vvp -n $(RESET_CELLS)

# ------------------------------------------------------------------------------
# Images
# ------------------------------------------------------------------------------
# Compiler messages go to a log beside each image and are shown on failure.
# The kit's cell models give one 'sorry' per ifnone edge path, which Icarus
# drops; every delay in them is zero.

$(LOGIC_BENCH): $(MODEL_SV) $(SEQ_RTL) tb/conquad_seq_tb.sv
	@mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) -g2012 -s conquad_seq_tb -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(RESET_RTL): $(SEQ_RTL) tb/conquad_seq_reset_tb.sv
	@mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) -g2012 -s conquad_seq_reset_tb -o $@ $^ > $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(RESET_CELLS): $(SEQ_CELLS_V) $(FLOP_LOADER) tb/conquad_seq_reset_tb.sv
	@test -d $(CELL_MODELS) || { echo "$(CELL_MODELS) is missing" >&2; exit 1; }
	@$(IVERILOG) -g2012 -DCELLS -I$(LOGIC_DIR) -s conquad_seq_reset_tb -o $@ \
		tb/conquad_seq_reset_tb.sv $(SEQ_CELLS_V) \
		$(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
		> $@.log 2>&1 || { cat $@.log >&2; exit 1; }

$(FLOP_LOADER): $(SEQ_CELLS_V) tb/logic.py
	@mkdir -p $(LOGIC_DIR)
	@$(PYTHON) tb/logic.py flops $< $@

# Yosys writes the Verilog netlist together with $(SEQ_JSON).
$(SEQ_CELLS_V): $(SEQ_JSON)
	@test -f $@ || { echo "$@ is missing: remove $(SEQ_JSON) and run make seq-cells" >&2; exit 1; }
