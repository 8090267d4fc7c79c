* wakeup : PD falling to the output within 1% of final, x and y at full scale
* ==============================================================================
* wakeup.sp : sequenced start with full-scale DC inputs
* ==============================================================================

.include macro.inc
.include inputs.inc

.param tpd=1u xdc=0.15 ydc=0.15 yac=0

.control
save v(half) v(outp) v(outn) v(ready) v(pd) v(xdut.prech) v(xdut.xana.sp) v(xdut.xana.vocm)
tran 2n 20u

* end of the bias phase
meas tran prech_s when v(xdut.prech)=v(half) fall=1
meas tran vs_bias_v find v(xdut.xana.sp) when v(xdut.prech)=v(half) fall=1
meas tran vocm_bias_v find v(xdut.xana.vocm) when v(xdut.prech)=v(half) fall=1
meas tran ready_s when v(ready)=v(half) rise=1
meas tran pd_s when v(pd)=v(half) fall=1
let ready_us = (ready_s - pd_s) * 1e6
print ready_us
let out = v(outp) - v(outn)
* READY against half the supply, rising through 0
let rdy = v(ready) - v(half)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat out rdy
.endc
.end
