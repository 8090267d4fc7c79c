<!-- ============================================================================== -->
<!-- bias-current-error.md : core sinks above nominal current -->
<!-- ============================================================================== -->

# Core sinks above their nominal current

**Failure.** The bias bench gave a worst error of 13.3% at typ, 7.1% at slow, 16.4% at fast and 13.4% at fast with 1.08 V. A core sink carried 1.416, 1.338, 1.456 and 1.417 uA against 1.25 uA, and IOTA was up to 10.69 uA.

**Cause.** Three errors added up. The 2.5 um PMOS finger of XMPN carried 4% more than its share of the 5 um fingers of the diode. The reference NMOS XM1 sat at 0.82 V of drain against 0.40 V for its diode at fast, and copied 5% high. The core sinks sit 0.06 to 0.27 V above the master's drain and carry 2 to 7% more than it, because even a 40u/40u device has an Early voltage near 4 V in moderate inversion.

**Attempts.** With the PMOS mirror in 2.5 um units and XM0, XM1 as self-cascodes with 10u/1u upper halves the bench gave 7.0, 2.6, 8.6 and 7.0% at typ, slow, fast and fast with 1.08 V, XM1 still 2% high. Upper halves of 40u/4u cut XM1 to 1.7% high. Together with them a 1u/1u line switch XMCB stopped about 25 nA that the 4u/0.5u switch had bled off VBN at fast, and the bench gave 6.7, 2.7, 9.5 and 8.2%.

**Fix.** XMPN is one unit made 4% long (4.15 um), which centres the sinks on 1.25 uA over their drain voltages. The bench gives 2.9% at typ, 2.3% at slow, 5.7% at fast and 4.3% at fast with 1.08 V, with the sink at 1.286, 1.237, 1.321 and 1.304 uA.
