* model feedback : one side's feedback resistor and capacitor
* ==============================================================================
* feedback.sp : Rf and Cf of the OTA's feedback network
* ==============================================================================
* The six rppd segments and the cap_cmim are those of XRFP1 to XRFP6 and XCFP
* in conquad_ota.  The far end sits at 8/12 VDD, the summing-node level.

.include header.spice

.option num_threads=1

VMID mid 0 {vdd/2}
VOUT out mid dc 0 ac 1
VSUM sum 0 {8/12*vdd}

XRF1  out f1  0 rppd w=1u l=137.5u b=0
XRF2  f1  f2  0 rppd w=1u l=137.5u b=0
XRF3  f2  f3  0 rppd w=1u l=137.5u b=0
XRF4  f3  f4  0 rppd w=1u l=137.5u b=0
XRF5  f4  f5  0 rppd w=1u l=137.5u b=0
XRF6  f5  sum 0 rppd w=1u l=137.5u b=0
XCF   sum out cap_cmim w=16.3u l=16.3u

.control
save i(VSUM)
* Rf from two DC points
dc VOUT -0.1 0.1 0.2
let rf = 0.2 / (i(VSUM)[1] - i(VSUM)[0])
print rf
* Cf from the admittance at 10 kHz, where Rf still dominates the phase
ac lin 1 10k 10k
let cf = imag(i(VSUM)) / (2 * pi * 10k)
print cf
.endc
.end
