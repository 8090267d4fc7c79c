* iq_function : I/Q averages of 50 kHz sines against the DC products, and phase
* ==============================================================================
* iq_function.sp : main function of the sequenced I/Q macro, y both ways
* ==============================================================================
* All three inputs sit at +150 mV until t1, for each channel's DC product.
* From t1, x_I is 150 mV cos(wt), x_Q is 150 mV sin(wt) and y is 150 mV
* cos(wt - 60 deg).  At tf, a zero crossing of y, y is inverted, so that half
* the difference of the averages before and after is free of offset and y
* feedthrough.  One transient holds both, because a reset loses the
* co-simulated sequencer.

.include iq_macro.inc
.include commonmode.inc

.param tpd=1u t1=8u tf={t1 + 28.3333u}

* x_I drive
* SIN holds VA*sin(phase) before its delay, which gives the DC level
VXIS xisw 0 SIN(0 0.15 50k {t1} 0 90)
* x_Q drive
* the PWL part holds x_Q at 150 mV before t1, where the sine starts at 0
VXQL xqsw xqmid PWL(0 0.15 {t1} 0.15 {t1 + 10n} 0)
VXQS xqmid 0 SIN(0 0.15 50k {t1} 0 0)
* y drive
* the PWL part lifts y from its sine's start value of 75 mV to 150 mV before t1
VYL ysig ymid PWL(0 0.075 {t1} 0.075 {t1 + 10n} 0)
VYS ymid 0 SIN(0 0.15 50k {t1} 0 30)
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
* 10 ns steps gave the figures of 2 ns steps within 0.002% and 0.0001 deg at
* typ in two thirds of the time; the clock's edges still set breakpoints
tran 10n 60u
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
set wr_singlescale
set wr_vecnames
wrdata iq_function.dat outi outq
.endc
.end
