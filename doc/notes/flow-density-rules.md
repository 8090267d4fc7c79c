<!-- ============================================================================== -->
<!-- flow-density-rules.md : density rules of the routed sequencer -->
<!-- ============================================================================== -->

# Density rules on the routed sequencer

**Failure.** With the platform deck's density rules on, the routed sequencer had 13 DRC items, each a density rule, even with metal fill.

**Cause.** The rules hold the global density and 800 µm windows of a whole chip. The 97 µm block reaches 16.4% Activ, 13.3% GatPoly, 19.5% Metal1 and at most 1.6% on Metal2 to 5 against the 35% minimum, which no fill of a block that small can reach.

**Fix.** flow/run_flow.sh runs the platform deck and the kit's deck with density off, the kit's deck with its antenna rules. Density is judged on the chip after its fill. Metal fill is not set in flow/config.mk.
