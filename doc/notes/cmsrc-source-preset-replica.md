<!-- ============================================================================== -->
<!-- cmsrc-source-preset-replica.md : source line preset from a core replica -->
<!-- ============================================================================== -->

# Source line preset from a replica of the core

**Failure.** The wakeup bench at typ gave 16.5 us with the source line preset of the first cut, and the summing nodes sat at 0.94 V at the end of the bias phase against 0.80 V at the end.

**Cause.** The first cut's preset drove VGP from a PMOS diode carrying a fixed 100 uA, so the source current it set did not follow the core's demand, which the trade study lowered to 26 uA to 34 uA per source. Each microampere of surplus lifts the summing nodes about 0.2 V through Rf. Where they rose towards VDD the summing-node loop's pair cut off (doc/notes/cmsrc-sense-pair-headroom.md), so the loop recovered at a few mV/us on VGP.

**Fix.** XMR, a quarter of a source on VGP, feeds a replica of the core at an eighth on the same inputs, sinks and x common modes. The follower XMLS closes a loop from XMR's drain RF to VGP while PRECH is high, with a 100 uA sink that slews VGP down. The loop leaves RF near VS, so that the replica's followers see about the core's drain voltage, and nothing switches inside XMR's gate-source loop. RF is held at VDD in power-down, so that VGP approaches its value from the low-current side, and 2 pF on RF damps the loop. In a scratch operating-point deck the preset's VGP lies within 0.7 mV (typ), 1.6 mV (slow), 2.3 mV (fast), 2.7 mV (fast, vdd = 1.08) and 3.8 mV (fast, vdd = 1.08, wcs passives) of the ready state's, that is within 0.4% to 2.4% of the source current. The wakeup bench gives 1.76 us (typ), 1.98 us (slow), 1.85 us (fast) and 2.06 us (fast, vdd = 1.08), and 2.39 us (fast, 1.08 V, wcs), 1.82 us (slow, 1.08 V, bcs), 2.08 us (fast, 1.32 V, wcs), 1.90 us (slow, 1.32 V, wcs) and 2.14 us (fast, 1.08 V, -40 C) at the crossings. Six mismatch samples at each crossing stay within 2.48 us, except two at slow, 1.32 V, wcs, whose initial operating point in power-down failed at the OTA's feedback nodes. SETTLE_CYCLES went from 20 to 21, so that READY rises 3.6 us to 3.7 us after PD falls, at least 1.1 us after the slowest of these, with the output at most 0.50% from its final value.

**Attempts.** Each figure below comes from scratch decks of the analog top with signoff's corners, which are not kept in the project.

1. A replica of four core branches at an eighth, with 1.25 um triode devices and 5 um sinks, read 7% low at typ. The sinks lost 24% and the triode devices 4% to 6% to the narrow-width effect. One 10 um sink finger on each of two merged nodes matched the core's sinks within 0.6%.
2. With RF starting at ground and 1 pF on it, VGP fell 0.3 V past its value before RF caught up, and with 0.2 pF the loop rang between 0.26 V and 0.91 V. The wakeup took 8.8 us at typ and 6.9 us at fast. Holding RF at VDD in power-down and 2 pF on RF ended it.
3. An NMOS capacitor on RF drew 0.26 uA of gate current at fast and 85 C, 4% of the replica's current. A MIM capacitor replaced it.
4. One merged node with two followers and two 2.5u/108u triode devices, which are wide enough to escape most of the narrow-width effect, read 0.2% (fast) to 4% (slow) high, because the follower on the higher y input takes most of the current. Two nodes with 1.29u/54u devices, trimmed at typ, read -1.1% (slow) to +2.4% (fast, 1.08 V, wcs) against the core.
