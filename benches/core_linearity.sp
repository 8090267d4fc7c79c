* core_linearity : core alone, y swept with x at full scale, summing nodes held
* ==============================================================================
* core_linearity.sp : difference current I(SP) - I(SN) of the core
* ==============================================================================
* SP and SN are held by the bench, first at 0.6 VDD (the level that the locked
* row states) and then at 2/3 VDD (the level of the built summing-node loop).
* VBN comes from a kit NMOS diode of one sink's size fed with 1.25 uA.

.include ../spice/conquad_core.spice
.include inputs.inc

.param xdc=0.15 ydc=0 yac=0 vshare=0.6

* supply and held summing nodes
VDD vdd 0 {vdd}
VSP sp 0 {vshare*vdd}
VSN sn 0 {vshare*vdd}

* sink bias
ISB vdd vbn 1.25u
XMSB vbn vbn 0 0 sg13_lv_nmos w=40u l=40u ng=4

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

* summing nodes at 0.6 VDD
dc VYD -0.15 0.15 0.005
let out = i(VSN) - i(VSP)
wrdata core_linearity.dat out

* summing nodes at 2/3 VDD
alterparam vshare = 0.666667
reset
dc VYD -0.15 0.15 0.005
let out = i(VSN) - i(VSP)
wrdata core_linearity_vs.dat out
.endc
.end
