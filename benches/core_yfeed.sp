* core_yfeed : core alone, 100 kHz tone of I(SP) - I(SN) with y a sine, x zero
* ==============================================================================
* core_yfeed.sp : y feedthrough of the core against its full scale
* ==============================================================================
* SP and SN are held at 2/3 VDD, the level of the built summing-node loop.
* Full scale is half the step of I(SP) - I(SN) between y = +150 mV and -150 mV
* at x = +150 mV, from a two-point sweep.  The transient then sets x to zero
* and y to a 150 mV 100 kHz sine, and the tone is taken over the second and
* third periods.  VBN comes from a kit NMOS diode of one sink's size.

.include ../spice/conquad_core.spice
.include commonmode.inc

.param xdc=0.15

* supply and held summing nodes
VDD vdd 0 {vdd}
VSP sp 0 {2*vdd/3}
VSN sn 0 {2*vdd/3}

* sink bias
ISB vdd vbn 1.25u
XMSB vbn vbn 0 0 sg13_lv_nmos w=40u l=40u ng=4

* x drive
VXD xsw 0 dc {xdc}
* y drive
* dc is the sweep's value, the sine is the transient's
VYD ysw 0 dc 0 SIN(0 0.15 100k)
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'

* source resistors
RXP xps xp 1k
RXN xns xn 1k
RYP yps yp 1k
RYN yns yn 1k

XDUT xp xn yp yn sp sn vbn 0 conquad_core

.control
save i(VSP) i(VSN)
set wr_singlescale
set wr_vecnames

* full scale at x = +150 mV
dc VYD -0.15 0.15 0.3
let out = i(VSN) - i(VSP)
wrdata core_yfeed_fs.dat out

* tone with x zero
alterparam xdc = 0
reset
tran 20n 30u
let out = i(VSN) - i(VSP)
wrdata core_yfeed.dat out
.endc
.end
