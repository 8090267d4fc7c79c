<!-- ============================================================================== -->
<!-- ota-cmfb-fault-latch.md : reversed CMFB leaves no margin to read -->
<!-- ============================================================================== -->

# Reversed CMFB sense leaves no phase margin to read

**Failure.** With the CMFB error pair's gates exchanged, the stability bench at typ gave no figure: measure.py stopped with "|T| starts below 1 at 100 Hz" on all three loops. signoff's fault check counts a row without a value as an error, not a catch.

**Cause.** The exchanged pair turns the output common-mode loop into positive feedback. The operating point latches the output common mode at a rail, where the second stage is out of saturation and no loop has gain left to cross unity. A phase margin is then not defined, and the bench rightly refuses to state one.

**Fix.** The fault (tests/faults/ota_cmfb_sense.patch) is aimed at the full-scale row, which reads the collapsed output (-0.14 mV against 270 mV to 330 mV at typ in a hand run on a patched copy). The stability bench keeps failing such a loop without a figure.
