<!-- ============================================================================== -->
<!-- seq-ready-supply-ramp.md : READY rises while the supply still ramps -->
<!-- ============================================================================== -->

# READY rises while the supply still ramps

**Failure.** A 100 us ramp of VDD from 0 V to 1.2 V at typ, with PD held low and the sequencer as kit cells, released the clear at 58.3 us with VDD at 0.70 V. READY rose 35 cycles later, at 61.8 us with VDD at 0.74 V, while the output was 98.8% from its final value. The output came within 1% of final at 78.4 us, with VDD at 0.94 V.

**Cause.** The rail-good detector in conquad_iso trips on |Vtp| - Vtn of VDDS, about 0.7 V at typ, and the sequencer counts its fixed sequence from there. The analog blocks need VDD near the bottom of its range before the summing-node loop and the OTA hold their operating points, so a slow ramp outlasts the count.

**Fix.** None in the circuit. PD must stay high until VDD is within 1.08 V to 1.32 V, which the datasheet states as a condition of READY. A READY qualified by a supply level would need a detector with a trip near 1 V in conquad_iso. The figures come from a scratch copy of the powerup bench with the ramp lengthened to 100 us and the record to 125 us, which is not kept in the project.
