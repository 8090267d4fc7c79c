<!-- ============================================================================== -->
<!-- bias-sink-boost-ready.md : sink line short at READY -->
<!-- ============================================================================== -->

# Sink line short of its final value at READY

**Failure.** With the boost on VBN held only while PRECH was high, VBN was 17.9 mV short of its final value at READY at typ and 44 mV short at the end of PRECH (wakeup bench with VBN printed, `signoff sim signoff/conquad.toml wakeup --corner typ`). A block run of the bias with a second channel's gate on the line left it 44 mV short at READY.

**Cause.** Each 40 um sink unit charges its own gate from its own 1.25 uA in about 2 us, so a boost diode at the sinks' current density cannot land the line in the 1.2 us PRECH window, whatever its size. After PRECH the master alone settles the line with a time constant of about 2 us.

**Fix.** The boost stays on from EN to READY (WAKE from conquad_iso), so that it adds its units' gm to the master for the whole settling phase, and each channel's conquad_bias_out carries six units fed 7.5 uA, so the boost scales with the gate on the line. Block runs of the bias with the core's sinks as load gave 0.04 to 1.8 mV short at READY for one channel and 1.1 to 2.1 mV for two, at typ, slow, fast and fast with 1.08 V. Four units a channel left 4.6 mV for two channels at fast with 1.08 V.
