<!-- ============================================================================== -->
<!-- core-follower-headroom.md : followers in triode at fast and 1.08 V -->
<!-- ============================================================================== -->

# Followers in triode at the fast process and 1.08 V

**Failure.** The linearity bench at the fast corner with VDD at 1.08 V gave the followers a saturation margin of -47 mV at full-scale y and a linearity of 0.54%, ten times that of the fast corner.

**Cause.** The summing nodes sat at 0.6 VDD, so their level falls with the supply, while the followers' threshold is lowest at the fast process and 85 C. Their sources, the triode drains, then rise towards the summing nodes at the high end of the y sweep.

**Fix.** The summing nodes sit at 2/3 VDD and the y common mode is 0.68 V in place of 0.73 V. In the make trade run of doc/trade-study.md the followers' margin there went from -50 mV (candidate A, the first cut) to 18 mV with the raised level alone (B) and to 64 mV with both (C), and the built core (M) keeps 61 mV with 0.10% of linearity. The saturation_margin_low and linearity_fast_low rows hold it.
