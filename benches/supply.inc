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
* every bench keeps 2 pF, and the load record sets cload
.param cload=2p
COP outp 0 {cload}
CON outn 0 {cload}
