* iq_gain_match : slopes of the two channels from a y sweep at x full scale
* ==============================================================================
* iq_gain_match.sp : DC y sweep of the ready I/Q pair, both x at full scale
* ==============================================================================

.include iq_ready.inc
.include iq_inputs.inc

.param xidc=0.15 xqdc=0.15 ydc=0

.control
save v(outip) v(outin) v(outqp) v(outqn)
dc VYD -0.15 0.15 0.025
let outi = v(outip) - v(outin)
let outq = v(outqp) - v(outqn)
set wr_singlescale
set wr_vecnames
wrdata iq_gain_match.dat outi outq
.endc
.end
