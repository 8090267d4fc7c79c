# ==============================================================================
# conquad_seq.sdc : sequencer timing at the macro's interface
# ==============================================================================

current_design conquad_seq

set clk_period 100.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports clk]

# 5% on-chip variation on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Clear
# ------------------------------------------------------------------------------
# clr_n comes from the rail-good gate of conquad_iso and is asynchronous to
# clk, so it gets no input delay and its recovery and removal checks have no
# launch clock. Its release is resolved by the two-flop chain ahead of en,
# and every other flop keeps its cleared state until en rises, at least two
# edges later. A path delay of one period from the pin to every clear input
# states that bound instead of a false path.
set_driving_cell -lib_cell sg13g2_nor2b_1 -pin Y [get_ports clr_n]
set_max_delay $clk_period -from [get_ports clr_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Each output meets one clamp NAND2 of conquad_iso, which drives the analog
# switches and the READY pin. Half the period is left to the far side, so
# that logic on the same clock can sample READY. The clamp gates are static
# and need no hold margin.
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# one NAND2 input and a short wire, pF
set_load 0.005 [all_outputs]
