<!-- ============================================================================== -->
<!-- cmsrc-sense-pair-headroom.md : summing-node loop pair in triode -->
<!-- ============================================================================== -->

# Summing-node loop pair in triode with VS at 2/3 of VDD

**Failure.** The linearity bench at fast with vdd = 1.08 gave a sense pair margin of -91 mV (m_a1) and -95 mV (m_b1). The wakeup bench at typ took 16.5 us. After the release of PRECH the summing nodes sat at 1.03 V and the gate line VGP moved at 2.5 mV/us.

**Cause.** The pair's PMOS diode loads (8u/10u at 2 uA) ran in strong inversion and pinned NA and NB at VDD - 0.55 V to VDD - 0.65 V, while the pair's sources sat at VS - Vgs. With VS at 2/3 of VDD the pair had 0.05 V to 0.12 V across it. When the summing nodes rose towards VDD in the wake-up, the pair's source passed its drain and its side cut off, so the loop gave 0.1 uA to 0.4 uA at an error of 0.23 V.

**Fix.** Wide loads of 40u/4u near weak inversion, with 20u/4u copies, bring the loads' Vsg to about Vt (0.45 V at typ). The linearity bench gives 177 mV (typ), 159 mV (slow), 217 mV (fast) and 130 mV (fast, vdd = 1.08) for the pair. A DC sweep of the transconductor alone gives 3.3 uS and a monotonic output from -0.4 V to +0.35 V of error at typ, slow, fast and fast with vdd = 1.08.
