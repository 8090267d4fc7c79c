<!-- ============================================================================== -->
<!-- iso-clock-gate-toggle.md : clock gate switching in power-down -->
<!-- ============================================================================== -->

# Clock gate drew 1.7 uA in power-down while CLK ran

**Failure.** The powerdown bench at fast gave 1702.8 nA with CLK running and 149.1 nA with it stopped.

**Cause.** The clock gate had been changed to a sg13g2_nor2b_1 with CLK on its inverted input. That input drives an inverter inside the cell, which switches with every CLK edge whatever PD holds.

**Fix.** One sg13g2_nor2_1 with PD and CLK as inputs, so CLK only reaches gates whose outputs stay still. The sequencer runs on the falling edge of CLK, which changes no count. The bench then gave 148.1 nA running and 148.8 nA stopped.
