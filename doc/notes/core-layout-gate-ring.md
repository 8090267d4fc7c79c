<!-- ============================================================================== -->
<!-- core-layout-gate-ring.md : substrate ring too close to the gate -->
<!-- ============================================================================== -->

# Substrate ring too close to the gate in the drawn core

**Failure.** The first drawn core failed the kit's DRC deck with 58 pSD.j errors (pSD at least 0.30 um from an NFET gate), one on every gate of every unit, in `signoff run signoff/conquad_core.toml`.

**Cause.** Each unit had a gate contact on one end only. On the end without a contact the generator places its substrate ring by the diffusion-to-poly rule, which leaves the ring's pSD 0.22 um from the gate.

**Fix.** Every unit is generated with gate contacts on both ends (topc 1 botc 1), which holds the ring 0.41 um off the gate. Each unit grows by 0.19 um, and the cell from 22,979 um2 to 23,348 um2. The DRC deck then reports no error.
