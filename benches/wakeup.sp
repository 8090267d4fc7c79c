* wakeup : PD falling to the output within 1% of final, x and y at full scale
* ==============================================================================
* wakeup.sp : sequenced start with full-scale DC inputs
* ==============================================================================

.include macro.inc
.include inputs.inc

.param tpd=1u xdc=0.15 ydc=0.15 yac=0

.control
save v(half) v(outp) v(outn) v(ready) v(pd) v(xdut.prech) v(xdut.xana.xch.sp) v(xdut.xana.vocm) v(xdut.xana.vbn)
tran 2n 20u

* end of the bias phase
meas tran prech_s when v(xdut.prech)=v(half) fall=1
meas tran vs_bias_v find v(xdut.xana.xch.sp) when v(xdut.prech)=v(half) fall=1
meas tran vocm_bias_v find v(xdut.xana.vocm) when v(xdut.prech)=v(half) fall=1
meas tran ready_s when v(ready)=v(half) rise=1
meas tran pd_s when v(pd)=v(half) fall=1
let ready_us = (ready_s - pd_s) * 1e6
print ready_us

* sink line at READY against its value at the end
meas tran vbn_ready_v find v(xdut.xana.vbn) when v(ready)=v(half) rise=1
meas tran vbn_final_v find v(xdut.xana.vbn) at=20u
let vbn_error_mv = abs(vbn_ready_v - vbn_final_v) * 1e3
print vbn_error_mv
let out = v(outp) - v(outn)
* READY against half the supply, rising through 0
let rdy = v(ready) - v(half)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat out rdy
.endc
.end
