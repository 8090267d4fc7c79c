* model macro : transistors at x full scale and y at +/-75 mV
* ==============================================================================
* macro.sp : DC conversion gain of the analog top in the ready state
* ==============================================================================
* The blocks are wired as in conquad_analog, with the core as signoff gives it
* (extracted once drawn) and the sequencer's outputs tied to the ready state.

.include header.spice
.include cells.spice
.include stdcells.spice
.include supply.inc
.include inputs.inc

.option num_threads=1
.param xdc=0.15 ydc=0 yac=0

* ready state
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

* blocks
XCORE xp xn yp yn sp sn vbn 0 conquad_core
XSRC  vdd 0 sp sn vsref vgp vgp icm ips vbn xp xn yp yn hi lo lo hi conquad_cmsrc
XOTA  vdd 0 sp sn sp sn outp outn cms cms vocm iota hi lo lo hi lo hi conquad_ota
XBIAS vdd 0 ibias vbn vsref vocm vbp vddb hi lo conquad_bias
XBO   0 vbp vddb vbn iota icm ips hi lo hi conquad_bias_out

.control
save v(outp) v(outn)
dc VYD -0.075 0.075 0.15
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata macro.dat out
.endc
.end
