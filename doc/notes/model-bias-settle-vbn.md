<!-- ============================================================================== -->
<!-- model-bias-settle-vbn.md : sink line beyond the bias count -->
<!-- ============================================================================== -->

# Sink line settles beyond the bias count

**Failure.** The first bias settling time, the latest 1% settling of all outputs of conquad_bias after EN, was that of the sink line VBN: 3.1, 2.8 and 3.3 µs at typ, slow and fast, against the 1.2 µs of the bias count. The model then took the sequencer's own release as too early, and every wake-up failed.

**Cause.** VBN drives about 15,000 µm² of sink gate, and the preset's 5 µA charges it at some 60 mV/µs. At the release VBN is 17% to 27% below its final value. The output hardly depends on it: the core's gain moves 0.4% with the sinks 40% short (a trial copy of model/core.sp at typ with a 0.75 µA sink bias).

**Fix.** BIAS_SETTLE_NS is the latest 1% settling of IOTA, ICM, IPS, VSREF and VOCM, which was 269, 253 and 275 ns at typ, slow and fast on the preset of that time. The model bench prints VBN's own settling as vbn_settle_ns, so that a change to the sink-line preset shows there. With the boost held to READY and the OTA's rail pulled low in power-down, the CI run of e563664 gave 797, 252 and 287 ns. At typ VOCM now sets it: the divider's tap dips about 6 mV after EN and recovers within 0.8 us (its cause was not traced), inside the 1.2 us bias count. vbn_settle_ns reads 2816, 2501 and 3101 ns in the same run, measured in the bias block's run with the boost on throughout.
