* iq_active : supply current of the running I/Q pair, full-scale inputs
* ==============================================================================
* iq_active.sp : VDD current of the running I/Q macro
* ==============================================================================

.include iq_macro.inc
.include iq_inputs.inc

.param tpd=1u xidc=0.15 xqdc=0.15 ydc=0.15

.control
save v(outip) v(outin) v(outqp) v(outqn) i(VDD)
tran 2n 10u
meas tran supply_a avg i(VDD) from=8u to=10u
let supply_ua = -supply_a * 1e6
print supply_ua
.endc
.end
