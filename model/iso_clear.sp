* model iso clear : delay from PD falling to the clear's release
* ==============================================================================
* iso_clear.sp : clear delay of conquad_iso at the corner's supply
* ==============================================================================
* PD is high from the operating point, so the switched rail VDDS starts at its
* power-down level with the kit-cell sequencer as its load, wired as in
* conquad. PD falls at 200 ns, and CLK is held low.

.include header.spice
.include cells.spice
.include stdcells.spice
.include conquad_seq_cells.spice

.option num_threads=1
* kit-cell transients stop at clock edges without KLU and a loose truncation error
.option klu chgtol=1e-15 trtol=1

VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* controls
VPD pd  0 PWL(0 {vdd} 200n {vdd} 210n 0)
VCK clk 0 0

XISO vdd 0 pd clk vdds clrb clks sen sshort sprech sready en enb short shortb prech prechb ready
+    wake conquad_iso
XSEQ vdds 0 clks clrb sen sshort sprech sready conquad_seq_cells

.control
save v(pd) v(clrb) v(half)
tran 1n 1u
let pd = v(pd) - v(half)
let clear = v(clrb) - v(half)
set wr_singlescale
set wr_vecnames
wrdata iso_clear.dat pd clear
.endc
.end
