* iq_crosstalk : 100 kHz in-phase output from a full-scale 100 kHz x_Q
* ==============================================================================
* iq_crosstalk.sp : quadrature reference into the in-phase output, held ready
* ==============================================================================
* The pair is held ready by tie cells, so no sequencer runs.  x_I and y sit
* at +150 mV.  The in-phase full scale is half the output step between
* y = +150 mV and -150 mV, from a two-point sweep of the same sample with
* x_Q at zero.  The transient starts from x_Q = 0, and the tone is taken
* over its second and third periods.  An AC analysis at the same operating
* point gives the small-signal tone beside it, because the tone lies far
* below the solver's tolerance on the output level.

.include iq_ready.inc
.include commonmode.inc

.param xqac=0.15

* x_I, x_Q and y drives
* dc is the operating-point value, ac the small-signal one, the sine the transient's
VXI xisw 0 dc 0.15
VXQ xqsw 0 dc 0 ac {xqac} SIN(0 {xqac} 100k)
VYD ysw  0 dc 0.15
EXIP xips 0 vol='xcm + v(xisw)/2'
EXIN xins 0 vol='xcm - v(xisw)/2'
EXQP xqps 0 vol='xcm + v(xqsw)/2'
EXQN xqns 0 vol='xcm - v(xqsw)/2'
EYP  yps  0 vol='ycm + v(ysw)/2'
EYN  yns  0 vol='ycm - v(ysw)/2'

.control
save v(outip) v(outin)
set wr_singlescale
set wr_vecnames

* in-phase full scale
dc VYD -0.15 0.15 0.3
let outi = v(outip) - v(outin)
wrdata fullscale.dat outi

* small-signal tone
ac lin 1 100k 100k
let ac_re = real(v(outip) - v(outin))
let ac_im = imag(v(outip) - v(outin))
let ac_tone_uv = sqrt(ac_re * ac_re + ac_im * ac_im) * 1e6
print ac_tone_uv

* tone
tran 20n 30u
let outi = v(outip) - v(outin)
wrdata crosstalk.dat outi
.endc
.end
