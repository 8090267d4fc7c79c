<!-- ============================================================================== -->
<!-- ota-fast-phase-margin.md : OTA phase margins short at fast -->
<!-- ============================================================================== -->

# OTA phase margins short at fast

**Failure.** At fast the differential loop had 56.7 degrees and the CMFB loop 44.2 degrees.

**Cause.** At 85 C the driver transconductance falls, and the switch's channel capacitance slowed the PL line.

**Fix.** The Miller zero resistor went from 5 to 11 kohm, the sense bypass capacitors from 0.2 to 0.3 pF and the CMFB switch from 20 to 14 um. These figures come from trial decks of the OTA alone, with ideal stand-ins for the rest of the macro, which are not kept in the project.

**Later.** The CMFB switch is gone (doc/notes/ota-cmfb-series-switch.md). The stability bench now gives its margins at every corner and crossing (doc/crossings.md).
