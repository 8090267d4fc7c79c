<!-- ============================================================================== -->
<!-- ota-pair-headroom.md : OTA input pair near triode at fast -->
<!-- ============================================================================== -->

# OTA input pair near triode at the fast process and 1.08 V

**Failure.** At ff, 85 C and 1.08 V the input pair sat 18 mV from triode.

**Cause.** The first-stage outputs DN and DP sat too low for the pair's drain.

**Fix.** Wider drivers (60 um), which raise DN and DP, and a pair of W/L 16 in place of 25. The margin is now 66 mV. These figures come from trial decks of the OTA alone, with ideal stand-ins for the rest of the macro, which are not kept in the project.

**Later.** With the summing nodes at 2/3 VDD the pair fell short again, and it became 10u/2.5u with 120 um drivers (doc/notes/ota-pair-headroom-vs.md).
