* iq_phase_ready : I/Q phase of the ready pair from 50 kHz sines, y both ways
* ==============================================================================
* iq_phase_ready.sp : I/Q phase on the analog top held ready, no clock
* ==============================================================================
* The pair is held ready by tie cells, so no sequencer runs and the
* transient starts from the operating point of the sines' values at t = 0.
* x_I is 150 mV cos(wt), x_Q is 150 mV sin(wt) and y is 150 mV
* cos(wt - 60 deg).  At tf, a zero crossing of y, y is inverted, as in
* iq_function.sp, so that half the difference of the averages before and
* after is free of offset and y feedthrough.

.include iq_ready.inc
.include commonmode.inc

.param tf=28.3333u

* x_I, x_Q and y drives
* no dc values, so the operating point takes each sine at t = 0
VXIS xisw 0 SIN(0 0.15 50k 0 0 90)
VXQS xqsw 0 SIN(0 0.15 50k 0 0 0)
VYS ysig 0 SIN(0 0.15 50k 0 0 30)
VYF ysign 0 PWL(0 1 {tf - 5n} 1 {tf + 5n} -1)
EYS ysw 0 vol='v(ysig) * v(ysign)'
EXIP xips 0 vol='xcm + v(xisw)/2'
EXIN xins 0 vol='xcm - v(xisw)/2'
EXQP xqps 0 vol='xcm + v(xqsw)/2'
EXQN xqns 0 vol='xcm - v(xqsw)/2'
EYP  yps  0 vol='ycm + v(ysw)/2'
EYN  yns  0 vol='ycm - v(ysw)/2'

.control
save v(outip) v(outin) v(outqp) v(outqn)
tran 10n 52u
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
set wr_singlescale
set wr_vecnames
wrdata iq_phase_ready.dat outi outq
.endc
.end
