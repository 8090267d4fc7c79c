* ==============================================================================
* iq_kitseq.inc : I/Q macro with the sequencer as kit cells on VDDS
* ==============================================================================
* d_cosim draws no supply, so these benches run the synthesised netlist of
* kit cells on the switched rail VDDS, wired as in conquad_iq.

.include ../spice/conquad_iq_analog.spice
.include ../spice/conquad_iso.spice
.include ../rtl/conquad_seq_cells.spice

XANA vdd 0 xip xin xqp xqn yp yn outip outin outqp outqn ibias en enb short shortb prech
+    prechb wake ready conquad_iq_analog
XISO vdd 0 pd clk vdds clrb clks sen sshort sprech sready en enb short shortb prech prechb
+    ready wake conquad_iso
XSEQ vdds 0 clks clrb sen sshort sprech sready conquad_seq_cells

* READY load
XRDY rdyb ready vdd 0 sg13g2_buf_1

* kit-cell transients stop at clock edges without KLU and a loose truncation error
.option klu chgtol=1e-15 trtol=1
