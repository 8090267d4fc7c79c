<!-- ============================================================================== -->
<!-- cmsrc-preset-switch-leakage.md : preset sink leaks into the gate line -->
<!-- ============================================================================== -->

# Preset sink switch leaks into the source gate line

**Failure.** With the new source line preset in place, the summing nodes of a ready-state operating point sat 58 mV to 75 mV above VSREF at fast and 38 mV above at fast with vdd = 1.08, against 5 mV to 8 mV at typ and slow. In power-down at fast, 1.32 V, 85 C, conquad_cmsrc alone drew 100 nA.

**Cause.** The 100 uA preset sink hangs on VGP through a PRECH switch. With PRECH low its source node was held at ground by the conducting EN cut and mirror below it, so the off switch had the whole of VGP across it and leaked 250 nA into the gate line. The summing-node loop, at 3.4 uS, needs 75 mV of error to supply that. In power-down the fix for that, a pull-up on the switch's source, put VDD across a 20 um wide cut, which leaked 40 nA to 80 nA.

**Fix.** XMPU lifts the node below XMSR to VDD while PRECH is low in operation, so that XMSR's gate sits 0.4 V to 0.75 V below its source on VGP. XMPV drops the lift in power-down, and the two cuts below XMSR are 3u/1u, so that the off stack holds VDD with a raised middle node. The offsets are 7 mV (typ), -6 mV (slow), 7 mV (fast) and -5 mV (fast, vdd = 1.08). In power-down at fast, with PRECH low, the block alone draws 26 nA: 8 nA through the preset stack, 6 nA more through the VGP pull-up into XMNO and the sources' gates, 2.5 nA through the RF pull-up into the replica and 1.4 nA through the mirror header. The powerdown bench gives 70 nA for the whole macro at fast. The block figures come from scratch operating-point and transient decks of the analog top and of conquad_cmsrc alone, which are not kept in the project.
