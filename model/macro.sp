* model macro : transistors at x full scale, y at +/-75 mV and AC from y
* ==============================================================================
* macro.sp : DC conversion gain and response of the analog top, ready state
* ==============================================================================
* The blocks are wired as in conquad_analog, with the core as signoff gives it
* (extracted once drawn) and the sequencer's outputs tied to the ready state.
* The AC run is that of benches/bandwidth.sp.

.include header.spice
.include cells.spice
.include stdcells.spice
.include supply.inc
.include inputs.inc

.option num_threads=1
.param xdc=0.15 ydc=0 yac=1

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
set wr_singlescale
set wr_vecnames
dc VYD -0.075 0.075 0.15
let out = v(outp) - v(outn)
wrdata macro.dat out
ac dec 40 1k 100meg
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata macro_ac.dat re im
.endc
.end
