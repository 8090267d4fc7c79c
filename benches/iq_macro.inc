* ==============================================================================
* iq_macro.inc : whole I/Q macro with its sequencer, PD and clock drive
* ==============================================================================
* PD falls at tpd.  CLK runs at 10 MHz with 10 ns edges from the start.

.include ../spice/conquad_iq.spice
.include iq_supply.inc

* controls
VPD pds 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 10n} 0)
RPD pds pd 1k
VCK cks 0 PULSE(0 {vdd} 45n 10n 10n 40n 100n)
RCK cks clk 1k

XDUT vdd 0 xip xin xqp xqn yp yn outip outin outqp outqn ibias pd clk ready conquad_iq

* READY load
XRDY rdyb ready vdd 0 sg13g2_buf_1
