<!-- ============================================================================== -->
<!-- bias-series-switch-slow.md : PMOS line starved by a series switch at slow -->
<!-- ============================================================================== -->

# PMOS line starved by a series switch at slow

**Failure.** An operating point of the analog top at slow (-40 C, 1.08 V) put the source of the reference copy XM1 at 35 mV, and every mirror of conquad_bias ran starved. Each core sink carried 0.9 uA against 2.5 uA, and VBP sat at 0.56 V.

**Cause.** XMS1, a series PMOS between the PMOS diode line VBP and XM1, had its gate at 0 V, its source on VBP and its body at VDD. Body effect at slow left it at threshold, so it dropped most of the line's headroom.

**Fix.** XM1 is cut at its source by an NMOS on EN with the full supply on its gate, and XM0 carries the same cut so that the pair stays matched. The same operating point then gave a sink line of 0.25 V and 238 uA of supply at slow. The bias_currents row holds IOTA, ICM and a core sink within 10% at every corner. The figures come from a scratch operating-point deck of the analog top, which is not kept in the project.
