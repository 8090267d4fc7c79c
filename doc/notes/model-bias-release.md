<!-- ============================================================================== -->
<!-- model-bias-release.md : count slip passed the sequencer bench -->
<!-- ============================================================================== -->

# Count slip passed the sequencer bench

**Failure.** With BIAS_CYCLES = 1 and SETTLE_CYCLES = 6 in rtl/conquad_seq.sv, the sequencer bench around the model reported 0 failures, although READY rose 9 clock cycles after the clear's release instead of 35.

**Cause.** The bench took its expected edges from the sequencer's own parameters, so any count was right by definition. The model took its output as valid as soon as SHORT and PRECH fell, however short the bias phase had been.

**Fix.** The bench types in the edges of the sequencer's specification: EN at the 2nd, the release of SHORT and PRECH at the 14th and READY at the 35th clock fall after the clear's release. The model holds a bias settling time from a run of conquad_bias (BIAS_SETTLE_NS) and drives NaN on both outputs after a release that comes earlier, until EN falls. The planted fault tests/faults/seq_short_counts.patch cuts the counts to 1 and 6. In a patched copy the bench gave 4263 failed checks, and 1129 with the old bench's parameter-derived edges, all from the model's output.
