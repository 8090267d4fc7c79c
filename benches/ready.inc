* ==============================================================================
* ready.inc : analog top held in the ready state by tie cells
* ==============================================================================

.include ../spice/conquad_analog.spice
.include supply.inc

* ready state
* EN, SHORTB, PRECHB and READY high, ENB, SHORT, PRECH and WAKE low
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

XDUT vdd 0 xp xn yp yn outp outn ibias hi lo lo hi lo hi lo hi conquad_analog
