* feedthrough_mismatch : 100 kHz x feedthrough of one mismatch sample, y zero
* ==============================================================================
* feedthrough_mismatch.sp : static-bias feedthrough against own full scale
* ==============================================================================
* The macro is held ready by tie cells, so no sequencer runs.  Full scale is
* half the output step between y = +150 mV and -150 mV at x = +150 mV, from a
* two-point sweep of the same sample.  The transient starts from x = 0 and
* y = 0, and the tone is taken over the second and third periods.

.include ready.inc

.include commonmode.inc

* x drive
* dc is the operating-point value, the sine is the transient's
VXD xsw 0 dc 0.15 SIN(0 0.15 100k)
* y drive
VYD ysw 0 dc 0
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* full scale
dc VYD -0.15 0.15 0.3
let out = v(outp) - v(outn)
wrdata fullscale.dat out

* tone
tran 20n 30u
let out = v(outp) - v(outn)
wrdata feedthrough.dat out
.endc
.end
