* function : DC product against the average of two 50 kHz sines 60 degrees apart
* ==============================================================================
* function.sp : main function of the sequenced macro
* ==============================================================================
* Both inputs sit at +150 mV until t1, for the DC product.  From t1, x is
* 150 mV cos(wt) and y is 150 mV cos(wt - 60 deg).  SIN holds VA*sin(phase)
* before its delay, which gives the DC level without a step in x.

.include macro.inc

.include commonmode.inc

.param tpd=1u t1=12u

* x drive
VXS xsw 0 SIN(0 0.15 50k {t1} 0 90)
* y drive
* the PWL part lifts y from its sine's start value of 75 mV to 150 mV before t1
VYP ysw ymid PWL(0 0.075 {t1} 0.075 {t1 + 10n} 0)
VYS ymid 0 SIN(0 0.15 50k {t1} 0 30)
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'


.control
save v(outp) v(outn)
tran 2n 62u
let out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata function.dat out
.endc
.end
