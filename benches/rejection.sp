* rejection : supply and input common-mode ripple to the output, x at full scale
* ==============================================================================
* rejection.sp : AC gain from y, VDD, y common mode and x common mode
* ==============================================================================
* The macro is held ready by tie cells with x at +150 mV and y at zero.  Each
* of the four sources is driven alone with 1 V AC; the others stay at 0 AC.

.include ready.inc
.include commonmode.inc

.param xdc=0.15

* inputs
* VXC and VYC move both pins of an input together, VXD and VYD apart
VXD xsw 0 dc {xdc}
VYD ysw 0 dc 0 ac 0
VXC xcs 0 dc 0 ac 0
VYC ycs 0 dc 0 ac 0
EXP xps 0 vol='xcm + v(xcs) + v(xsw)/2'
EXN xns 0 vol='xcm + v(xcs) - v(xsw)/2'
EYP yps 0 vol='ycm + v(ycs) + v(ysw)/2'
EYN yns 0 vol='ycm + v(ycs) - v(ysw)/2'

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* differential gain from y
alter @VYD[acmag] = 1
ac dec 1 1k 100k
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata gain.dat re im
alter @VYD[acmag] = 0

* supply ripple
alter @VDD[acmag] = 1
ac dec 1 1k 100k
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata supply.dat re im
alter @VDD[acmag] = 0

* y common mode
alter @VYC[acmag] = 1
ac dec 1 1k 100k
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata ycm.dat re im
alter @VYC[acmag] = 0

* x common mode
alter @VXC[acmag] = 1
ac dec 1 1k 100k
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
wrdata xcm.dat re im
.endc
.end
