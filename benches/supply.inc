* ==============================================================================
* supply.inc : bench supply, IBIAS reference, source resistors and loads
* ==============================================================================

.include power.inc

* source resistors
RXP xps xp 1k
RXN xns xn 1k
RYP yps yp 1k
RYN yns yn 1k

* output loads
COP outp 0 2p
CON outn 0 2p
