<!-- ============================================================================== -->
<!-- core-triode-finger-width.md : drawn triode fingers narrower than the schematic -->
<!-- ============================================================================== -->

# Drawn triode fingers narrower than the schematic's

**Failure.** With the extracted core in place of the schematic, the linearity bench at typ gave a full scale of 303.7 mV and an error of 0.091%, against 301.2 mV and 0.075% on the schematic.

**Cause.** Each triode device is drawn as two 5 um fingers, so that every device is centred on its column, while the schematic gave it one 10 um finger (ng=1). The model scales threshold and mobility with the finger width, so the drawn devices carry about 0.8% more current.

**Fix.** The schematic gives the triode devices ng=2, the drawn finger width. The schematic and the extracted core then give the same 303.7 mV and 0.091% at typ. The margin replicas of the triode devices in benches/margins.inc should follow with ng=2.
