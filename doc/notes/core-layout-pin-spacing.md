<!-- ============================================================================== -->
<!-- core-layout-pin-spacing.md : port patches closer than the Metal2 space -->
<!-- ============================================================================== -->

# Port patches closer than the Metal2 space

**Failure.** The first drawn core failed the kit's DRC deck with 3 M2.b errors (Metal2 space 0.21 um) between the port patches of XP and XN, of YP and YN, and of SP and SN, in `signoff run signoff/conquad_core.toml`.

**Cause.** The port patches were 1.0 um squares on trunks 1.2 um apart, which left 0.2 um between them.

**Fix.** The patches are 0.8 um squares, 0.4 um apart.
