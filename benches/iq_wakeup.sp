* iq_wakeup : PD falling to both I/Q outputs within 1% of final, full-scale DC
* ==============================================================================
* iq_wakeup.sp : sequenced start of the I/Q macro with full-scale DC inputs
* ==============================================================================

.include iq_macro.inc
.include iq_inputs.inc

.param tpd=1u xidc=0.15 xqdc=0.15 ydc=0.15

.control
save v(half) v(outip) v(outin) v(outqp) v(outqn) v(ready) v(pd) v(xdut.xana.vbn)
tran 2n 20u
meas tran ready_s when v(ready)=v(half) rise=1
meas tran pd_s when v(pd)=v(half) fall=1
let ready_us = (ready_s - pd_s) * 1e6
print ready_us

* sink line at READY against its value at the end
meas tran vbn_ready_v find v(xdut.xana.vbn) when v(ready)=v(half) rise=1
meas tran vbn_final_v find v(xdut.xana.vbn) at=20u
let vbn_error_mv = abs(vbn_ready_v - vbn_final_v) * 1e3
print vbn_error_mv

let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
* READY against half the supply, rising through 0
let rdy = v(ready) - v(half)
set wr_singlescale
set wr_vecnames
wrdata iq_wakeup.dat outi outq rdy
.endc
.end
