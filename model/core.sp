* model core : core schematic alone, difference current against y and x
* ==============================================================================
* core.sp : core gain, cubic term, offset and x feedthrough
* ==============================================================================
* SP and SN are held at 8/12 VDD, the level of the built summing-node loop.
* VBN comes from a kit NMOS diode of one sink's size fed with 1.25 uA.

.include header.spice
.include core_schematic.spice
.include commonmode.inc

.option num_threads=1
.param xdc=0.15

* supply and held summing nodes
VSP sp 0 {8/12*vdd}
VSN sn 0 {8/12*vdd}

* sink bias
ISB vbb vbn 1.25u
VBB vbb 0 {vdd}
XMSB vbn vbn 0 0 sg13_lv_nmos w=40u l=40u ng=4

* inputs through 1 kohm
VXD xsw 0 dc {xdc}
VYD ysw 0 dc 0
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'
RXP xps xp 1k
RXN xns xn 1k
RYP yps yp 1k
RYN yns yn 1k

XCORE xp xn yp yn sp sn vbn 0 conquad_core

.control
save i(VSP) i(VSN)
set wr_singlescale
set wr_vecnames
* y sweep at full-scale x
dc VYD -0.15 0.15 0.005
* current drawn from SP less that drawn from SN
let out = i(VSN) - i(VSP)
wrdata core.dat out
* x sweep at y = 0
dc VXD -0.15 0.15 0.005
let out = i(VSN) - i(VSP)
wrdata core_x.dat out
.endc
.end
