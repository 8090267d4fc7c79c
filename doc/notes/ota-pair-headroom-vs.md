<!-- ============================================================================== -->
<!-- ota-pair-headroom-vs.md : OTA input pair at triode with VS at 2/3 VDD -->
<!-- ============================================================================== -->

# OTA input pair at the edge of triode with the summing nodes at 2/3 of VDD

**Failure.** The linearity bench gave the OTA input pair 1 mV of saturation margin at fast with 1.08 V (56, 55 and 83 mV at typ, slow and fast).

**Cause.** The pair's drain DN is the driver gate, pinned at VDDO less the driver's Vsg, while its source sits a weak-inversion Vgs below VS. Raising VS to 2/3 of VDD lifted the source by 70 mV at 1.08 V, and the header drop of 31 mV came off the drain side.

**Attempts.** A pair of 10u/2.5u (W/L 4) in place of 40u/2.5u lowered the tail and gave 39 mV at fast with 1.08 V. Drivers of 120u/1u in place of 60u/1u lowered their Vsg and gave 92 to 100 mV. A pair of 20u/5u, to keep its 100 um2, gave 88 mV, but its gate capacitance on the summing nodes cut the differential loop to 68.2 degrees at fast (crossover 4.0 MHz) against 80.3 degrees with 25 um2, so the smaller pair stays. Its offset, about 1.1 mV rms from the kit's A_VT, reaches the output with a gain near 1.

**Fix.** Pair 10u/2.5u, drivers 120u/1u, header 60u/2u. The linearity bench gives 120, 103, 161 and 71 mV at typ, slow, fast and fast with 1.08 V.
