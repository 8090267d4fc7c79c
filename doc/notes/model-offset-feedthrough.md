<!-- ============================================================================== -->
<!-- model-offset-feedthrough.md : model offset and feedthrough typed-in zeros -->
<!-- ============================================================================== -->

# Model offset and feedthrough typed-in zeros

**Failure.** OFFSET and FEEDTHROUGH were zeros in one package for every instance of the model, so a demodulator built from two instances could not carry two different offsets, and no run set either value.

**Cause.** The nominal schematic cancels both exactly, and the mismatch figures stayed in the transistor benches.

**Fix.** OFFSET and FEEDTHROUGH are parameters of each instance of conquad, with defaults from the package. The nominal values come from the core's block run, its constant term at full-scale x less the feedthrough there and the slope of an x sweep at y = 0, both through Rf·A/(1 + A). They are at the solver's floor, below 0.1 µV and 1e-7 V/V. OFFSET_SIGMA and FEEDTHROUGH_SIGMA, 5.9 mV and 0.0043 V/V, come from 40 mismatch samples of the yield and feedthrough_mismatch benches at slow (`make model-spreads` on commit 974ad55, model/spreads.toml).
