<!-- ============================================================================== -->
<!-- ota-cmfb-tail-ratio.md : CMFB tail ratio and output common mode -->
<!-- ============================================================================== -->

# Output common mode 36 mV off after a CMFB tail change

**Failure.** In an operating point at slow the sense node CMS sat 36 mV above VOCM, with the CMFB pair halves at 4.1 and 3.0 uA.

**Cause.** The upper halves of the CMFB tails sat 13 mV above saturation at slow. A CMFB pair of twice the width raised that to 30 mV, and upper halves narrowed from 48u/2u to 24u/2u to 64 mV. That cut each tail to 3.57 uA, while the PL diode must carry half a first-stage load, 4.1 uA, so the difference crossed the degeneration.

**Fix.** The first-stage tail's upper half went from 192u/2u to 96u/2u, so both self-cascodes keep a W/L ratio of 8 and a 4:1 current ratio. CMS sits 4 mV above VOCM at slow, and the CMFB tails keep 60 mV above saturation.
