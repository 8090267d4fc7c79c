<!-- ============================================================================== -->
<!-- core-layout-vss-return.md : VSS port inside the core on one via -->
<!-- ============================================================================== -->

# VSS port inside the drawn core on one via

**Failure.** The drawn core's VSS port was a 0.8 um Metal2 patch on a single 0.4 x 0.2 um via1 on the lowest ring bridge, 7 um inside the cell, while every other pin sits on the cell's edge. The core's 54 uA returned to it through unit rings of 0.16 um Metal1.

**Cause.** The port sat where the rings of the two columns meet, and the rings were the only VSS wiring. The triode sources tie to the right edges of their rings and the sink sources to the left edges, so the triode current crossed the whole column on 0.16 um lines.

**Fix.** A 1.2 um Metal1 bar runs outside the triode column's right edge and another outside the sink column's left edge. A Metal1 pad fills the channel below the lowest bridge, and a 1.0 um Metal1 and Metal2 rail along the bottom edge joins the bars and the pad through 36 via1 cuts. The whole Metal2 rail is the VSS port. The bars widen only vertical ring edges, which the units' inner Metal1 clears by 0.28 um, so the wide-metal rule M1.e holds. DRC, LVS and the own rule measure are clean and the area stays 23,348 um2 (`signoff run signoff/conquad_core.toml`, commit a94a6c4).

The sign-off extracts capacitance only, so the drop was checked by hand on the cores of commits f5ca020 and a94a6c4, with a copy of signoff/conquad_core.toml that sets parasitics = "rc" on the core. The table below gives the results at typ, with SP and SN at 2/3 VDD. The highest VSS node is from an operating point of the core_linearity deck at x full scale and y zero, and the offset is the intercept of the core_linearity bench's best-fit line at x full scale.

| Figure | Port on one via | Rail on the edge |
|---|---|---|
| Highest VSS node above the port | 0.53 mV | 0.07 mV |
| Offset of I(SP) - I(SN) at x full scale | 0.59 nA | 0.74 nA |

Both offsets are under 0.06% of the 1.43 uA full scale, so the drop never moved a row. The rail is for the port on the edge and the assembled macro.
