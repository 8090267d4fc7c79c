* ==============================================================================
* supply.inc : bench supply, IBIAS reference, source resistors and loads
* ==============================================================================

* supply
VDD vdd 0 {vdd}

* IBIAS reference
* kit PMOS mirror on a bench supply of its own, so the pin loses compliance when opened
VBB  vbb 0 1.5
IREF mref 0 10u
XMR1 mref  mref vbb vbb sg13_lv_pmos w=10u l=4u ng=2
XMR2 ibm   mref vbb vbb sg13_lv_pmos w=10u l=4u ng=2
VIB  ibm ibias 0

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

* measure threshold
* half the supply, for crossing times in the control language
VHALF half 0 {vdd/2}
