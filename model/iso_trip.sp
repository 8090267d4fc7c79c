* model iso trip : rail-good trip of conquad_iso against a slow supply
* ==============================================================================
* iso_trip.sp : supply at which the clear releases, PD low
* ==============================================================================
* A DC sweep of VDD with PD low gives the static trip, where CLRB crosses half
* the supply. The capacitor on the rail-good node only delays it. The
* sequencer's outputs are held low by the bench, as in power-down.

.include header.spice
.include cells.spice
.include stdcells.spice

.option num_threads=1

VDD vdd 0 {vdd}
EHALF half 0 vdd 0 0.5

* controls and sequencer outputs
VPD pd     0 0
VCK clk    0 0
VSE sen    0 0
VSH sshort 0 0
VSP sprech 0 0
VSR sready 0 0

XISO vdd 0 pd clk vdds clrb clks sen sshort sprech sready en enb short shortb prech prechb ready
+    wake conquad_iso

.control
save v(clrb) v(half) v(vdd)
dc VDD 0.2 1.4 1m
let clear = v(clrb) - v(half)
set wr_singlescale
set wr_vecnames
wrdata iso_trip.dat clear
.endc
.end
