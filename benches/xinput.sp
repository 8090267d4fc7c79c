* xinput : x input phase lag at 50 kHz through the 1 kohm sources, and supply
* ==============================================================================
* xinput.sp : x pin capacitance, phase error and supply current
* ==============================================================================
* Each x pin sees its 1 kohm source and its capacitance to AC ground, so the
* differential lag is atan(2 pi f R C).

.include ready.inc
.include inputs.inc

.param xdc=0.15 ydc=0.15 yac=0

.control
save v(xp) v(xn) v(xsw) i(VDD)
op
let supply_ua = -i(VDD) * 1e6
print supply_ua

alter @VXD[acmag] = 1
ac lin 1 50k 50k
let h = (v(xp) - v(xn)) / v(xsw)
let phase_deg = -180 / pi * atan(imag(h) / real(h))
let cin_pf = -imag(h) / real(h) / (2 * pi * 50e3 * 1e3) * 1e12
print phase_deg cin_pf
.endc
.end
