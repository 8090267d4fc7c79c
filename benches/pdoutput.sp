* pdoutput : output state in power-down with the 2 pF loads
* ==============================================================================
* pdoutput.sp : resting output levels and resistance with PD high
* ==============================================================================
* PD is held high with CLK running 50 cycles, then stopped, as in the
* powerdown bench.  The outputs rest until 10 us.  A 100 nA test current then
* steps into OUTP at 10 us and into OUTN at 20 us, so that each output's
* resistance to its resting level is its step over the test current.

.include kitseq.inc
.include supply.inc
.include inputs.inc

.param xdc=0.15 ydc=0.15 yac=0 itest=100n

* controls
VPD pds 0 {vdd}
RPD pds pd 1k
VCK cks 0 PULSE(0 {vdd} 45n 10n 10n 40n 100n 50)
RCK cks clk 1k

* test currents
ITP 0 outp PWL(0 0 10u 0 10.01u {itest})
ITN 0 outn PWL(0 0 20u 0 20.01u {itest})

.control
save v(outp) v(outn) v(xana.xch.sp) v(xana.xch.sn) v(xana.xch.xota.vddo)
tran 10n 30u
let outp = v(outp)
let outn = v(outn)
let sp = v(xana.xch.sp)
let sn = v(xana.xch.sn)
let vddo = v(xana.xch.xota.vddo)
set wr_singlescale
set wr_vecnames
wrdata pdoutput.dat outp outn sp sn vddo
.endc
.end
