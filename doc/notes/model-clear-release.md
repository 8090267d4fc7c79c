<!-- ============================================================================== -->
<!-- model-clear-release.md : model counted one CLK edge short -->
<!-- ============================================================================== -->

# Model counted one CLK edge short

**Failure.** In the sequencer bench around the model, READY came at the 34th CLK fall after PD fell instead of the 35th whenever PD fell while CLK was low.

**Cause.** The model released the sequencer's clear and opened its clock gate in the same time step. Icarus ran the gated clock's rise after the clear's release and counted it as an edge. In conquad_iso the rail-good detector holds the clear for 0.1 µs to 0.25 µs after PD falls, so no such edge reaches the sequencer.

**Fix.** The model holds its clear for CLEAR_DELAY_NS (150 ns) after each PD fall, and the bench counts CLK falls from the clear's release. PD is dropped a quarter period after a CLK rise, so that the release falls between CLK edges.
