* feedthrough : 100 kHz output with a full-scale 100 kHz x and y zero
* ==============================================================================
* feedthrough.sp : reference feedthrough of the sequenced macro
* ==============================================================================
* x sits at +150 mV while y steps from +150 mV to -150 mV, for full scale.
* From 16 us y is zero, and from 20 us x is a 150 mV 100 kHz sine.

.include macro.inc

.include commonmode.inc

.param tpd=1u

* x drive
VXP xsw xmid PWL(0 0.15 16u 0.15 16.01u 0)
VXS xmid 0 SIN(0 0.15 100k 20u 0 0)
* y drive
VYP ysw 0 PWL(0 0.15 10u 0.15 10.01u -0.15 16u -0.15 16.01u 0)
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'


.control
save v(outp) v(outn)
tran 2n 70u
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata feedthrough.dat out
.endc
.end
