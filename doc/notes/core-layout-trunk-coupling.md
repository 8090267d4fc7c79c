<!-- ============================================================================== -->
<!-- core-layout-trunk-coupling.md : y inputs coupled unevenly to SN -->
<!-- ============================================================================== -->

# y inputs coupled unevenly to the summing nodes

**Failure.** The first extraction of the drawn core (`signoff extract signoff/conquad_core.toml conquad_core`) gave 17.9 fF from YP to SN against 10.4 fF from YN to SN, while SP saw 10.0 fF and 10.9 fF. A differential y then injects a current of about jw x 4 fF x y into the summing nodes, a term that is not a product of x and y.

**Cause.** The Metal3 trunks of SP, SN, YP and YN ran side by side in that order over about 110 um, so SN alone had a y trunk beside it.

**Fix.** The trunks run as YP, YN, ground, SP, SN, ground, with both ground tracks tied to the follower column's ring. The extraction now gives 10.8 fF and 10.7 fF from YP and YN to SN, 9.9 fF and 10.7 fF to SP, and 19.0 fF and 18.8 fF from SP and SN to VSS. The remaining 0.8 fF on SP comes from the follower rows next to the column's top dummy.
