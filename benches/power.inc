* ==============================================================================
* power.inc : bench supply, IBIAS reference and measure threshold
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

* measure threshold
* half the supply, for crossing times in the control language
VHALF half 0 {vdd/2}
