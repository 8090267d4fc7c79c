* ==============================================================================
* conquad_control.spice : interface block with the co-simulated sequencer
* ==============================================================================

.include conquad_iso.spice

.subckt conquad_control VDD VSS PD CLK EN ENB SHORT SHORTB PRECH PRECHB READY WAKE

* ------------------------------------------------------------------------------
* Always-on interface
* ------------------------------------------------------------------------------
xiso  VDD VSS PD CLK VDDS CLRB CLKS SEN SSHORT SPRECH SREADY EN ENB SHORT SHORTB
+     PRECH PRECHB READY WAKE conquad_iso

* ------------------------------------------------------------------------------
* Sequencer, rtl/conquad_seq.sv through Icarus
* ------------------------------------------------------------------------------
* The co-simulated sequencer draws no supply current, so power-down benches
* use rtl/conquad_seq_cells.spice on VDDS instead. A single threshold keeps
* the clock free of unknown states, which Verilog would count as edges.
aseq_in   [CLKS CLRB] [seq_clk seq_clr_n]                          seq_adc
aseq      [seq_clk seq_clr_n] [seq_en seq_short seq_prech seq_ready] seq_rtl
aseq_out  [seq_en seq_short seq_prech seq_ready] [SEN SSHORT SPRECH SREADY] seq_dac

.model seq_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10
+                          fall_delay=1e-10)
.model seq_rtl d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/conquad_seq.vvp"])
.model seq_dac dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                          t_rise=1e-9 t_fall=1e-9)

.ends conquad_control
