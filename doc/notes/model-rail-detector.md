<!-- ============================================================================== -->
<!-- model-rail-detector.md : model's rail trip and clear delay typed in -->
<!-- ============================================================================== -->

# Model's rail trip and clear delay typed in

**Failure.** The model released its clear 150 ns after PD fell with the supply above 0.5 V. Both figures were typed in, while conquad_iso trips at 0.68 V at typ.

**Cause.** No run of conquad_iso set them, so the model's wake-up timing and its behaviour on a slow supply did not follow the circuit at any corner.

**Fix.** model/iso_trip.sp sweeps VDD with PD low and takes the supply at which CLRB last rises through half of it (RAIL_DETECT_V). model/iso_clear.sp drops PD at the corner's supply with the kit-cell sequencer on VDDS and takes the delay to CLRB's rise (CLEAR_DELAY_NS). They gave 0.682, 0.757 and 0.534 V and 167, 242 and 124 ns at typ, slow and fast. The model counts the delay from the later of PD's fall and the supply passing the trip. The sequencer bench drops PD so that the release falls a quarter period after a CLK rise for any delay.
