<!-- ============================================================================== -->
<!-- wakeup-preset-tracking.md : wake-up rests on the source line preset -->
<!-- ============================================================================== -->

# Wake-up at the corners rests on the source line preset

**Failure.** The wake-up row held at one of slow and fast but not both. The summing nodes sit at 0.28 V to 0.41 V at the end of the bias phase, against 0.65 V to 0.79 V at the end.

**Cause.** The source line preset gives a fixed current from IBIAS, while the core's demand moves with process and temperature (the triode current factor rises at cold). The summing nodes have a gain of about 50 through Rf, so a few microamperes of difference drive them towards a rail, and the summing-node loop can't act while the preset holds the gate line. After the release the loop trims the gate line at its small output current.

**Attempts.** The replica diode width, which sets the preset current, was run at 180, 192, 196 and 200 um in the wakeup bench at typ, slow and fast (signoff sim). The times at slow and fast were 2.34 and 7.25 us at 180 um, 4.48 and 5.13 us at 192 um, 5.03 and 4.67 us at 196 um, and 5.19 and 4.67 us at 200 um.

**Fix.** The summing-node loop's output mirrors went from 1:4 to 1:2, which doubles its transconductance to about 3.4 uS and its crossover to about 0.26 MHz, with 63 to 64 degrees of phase margin. The loop then trims the gate line after the release within the row at every corner. The margin at fast stays small, so the preset should follow the core's demand, for example from a scaled replica of one core branch under a scaled source diode.

**Later.** The fixed preset was replaced by a replica of the core that follows its demand (doc/notes/cmsrc-source-preset-replica.md).
