* iq_powerdown : VDD and IBIAS current of the I/Q pair with PD high
* ==============================================================================
* iq_powerdown.sp : power-down current with the sequencer as kit cells
* ==============================================================================

.include iq_kitseq.inc
.include iq_supply.inc
.include iq_inputs.inc

.param xidc=0.15 xqdc=0.15 ydc=0.15

* controls
* PD held high, CLK runs 50 cycles then stops low
VPD pds 0 {vdd}
RPD pds pd 1k
VCK cks 0 PULSE(0 {vdd} 45n 10n 10n 40n 100n 50)
RCK cks clk 1k

.control
save i(VDD) i(VIB)
tran 10n 10u
meas tran running_a avg i(VDD) from=2u to=5u
meas tran stopped_a avg i(VDD) from=7u to=10u
meas tran pin_a avg i(VIB) from=2u to=10u
let supply_na = -running_a * 1e9
print supply_na
let supply_na = -stopped_a * 1e9
print supply_na
let ibias_na = pin_a * 1e9
print ibias_na
.endc
.end
