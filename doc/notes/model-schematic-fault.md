<!-- ============================================================================== -->
<!-- model-schematic-fault.md : core schematic fault unseen by macro benches -->
<!-- ============================================================================== -->

# Core schematic fault unseen by the macro benches

**Failure.** A triode gate moved to the other x phase in spice/conquad_core.spice changed no figure of signoff/conquad.toml. A probe bench in a fault copy still read the core as extracted by Magic.

**Cause.** The core has a layout key, so every macro bench and command bench gets the netlist extracted from build/layout/conquad_core.gds. A patch to the schematic does not reach the GDS, which the Magic script draws on its own.

**Fix.** The model's core gain and cubic term come from the core schematic alone (model/core.sp), while its agreement is judged against the analog top with the extracted core. A schematic that departs from the drawn core then moves the model row, as the planted fault tests/faults/core_triode_gate.patch shows (49.98% at typ in a hand run on a patched copy). LVS in signoff/conquad_core.toml catches the same slip, and that configuration plants the same patch as a fault of its own.
