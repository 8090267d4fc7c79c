<!-- ============================================================================== -->
<!-- ota-cmfb-switch-lockup.md : OTA lock-up from the CMFB series switch -->
<!-- ============================================================================== -->

# OTA lock-up at slow from the CMFB series switch

**Failure.** At slow, -40 C, the first-stage outputs of conquad_ota fell to 0.03 V and both outputs sat at VDD.

**Cause.** Each pulled-up CMFB diode line has a series PMOS, so that its power-down path passes an off long PMOS. With its body at VDD, that switch had its source at about 0.54 V and its gate at 0 V, and body effect left it almost off at slow. The CMFB lost authority. A narrower switch of 10 um saturated below the quarter-tail current that it must pass and locked up the same way.

**Fix.** The switch has its own n-well tied to its source, the PL diode and loads are twice as wide to lift PL, and the switch is 14u/2u. The wake-up run at slow recovers. These figures come from trial decks of the OTA alone, with ideal stand-ins for the rest of the macro, which are not kept in the project.

**Later.** The series switches were removed. Every PMOS of conquad_ota now sits on the headed rail VDDO, which is the block's only power-down cut (doc/notes/ota-cmfb-series-switch.md).
