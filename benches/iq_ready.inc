* ==============================================================================
* iq_ready.inc : I/Q analog top held in the ready state by tie cells
* ==============================================================================

.include ../spice/conquad_iq_analog.spice
.include iq_supply.inc

* ready state
* EN, SHORTB, PRECHB and READY high, ENB, SHORT, PRECH and WAKE low
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

XDUT vdd 0 xip xin xqp xqn yp yn outip outin outqp outqn ibias hi lo lo hi lo hi lo hi
+    conquad_iq_analog
