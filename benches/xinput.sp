* xinput : x and y input phase lag at 50 kHz through 1 kohm, and supply
* ==============================================================================
* xinput.sp : x and y pin capacitance, phase error and supply current
* ==============================================================================
* Each input pin sees its 1 kohm source and its capacitance to AC ground, so
* the differential lag is atan(2 pi f R C).  x is driven first, then y.

.include ready.inc
.include inputs.inc

.param xdc=0.15 ydc=0.15 yac=0

.control
save v(xp) v(xn) v(xsw) v(yp) v(yn) v(ysw) i(VDD)
op
let supply_ua = -i(VDD) * 1e6
print supply_ua

alter @VXD[acmag] = 1
ac lin 1 50k 50k
let h = (v(xp) - v(xn)) / v(xsw)
let phase_deg = -180 / pi * atan(imag(h) / real(h))
let cin_pf = -imag(h) / real(h) / (2 * pi * 50e3 * 1e3) * 1e12
print phase_deg cin_pf

alter @VXD[acmag] = 0
alter @VYD[acmag] = 1
ac lin 1 50k 50k
let hy = (v(yp) - v(yn)) / v(ysw)
let y_phase_deg = -180 / pi * atan(imag(hy) / real(hy))
let y_cin_pf = -imag(hy) / real(hy) / (2 * pi * 50e3 * 1e3) * 1e12
print y_phase_deg y_cin_pf
.endc
.end
