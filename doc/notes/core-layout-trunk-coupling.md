<!-- ============================================================================== -->
<!-- core-layout-trunk-coupling.md : y inputs coupled unevenly to SN -->
<!-- ============================================================================== -->

# y inputs coupled unevenly to the summing nodes

**Failure.** The first extraction of the drawn core (`signoff extract signoff/conquad_core.toml conquad_core`) gave 17.9 fF from YP to SN against 10.4 fF from YN to SN, while SP saw 10.0 fF and 10.9 fF. A differential y then injects a current of about jw x 4 fF x y into the summing nodes, a term that is not a product of x and y.

Once that was mended, the core alone still passed y to the summing nodes with x at zero. With y a full-scale 100 kHz sine, the 100 kHz tone of I(SP) - I(SN) lay 62.1 dB below the full-scale difference current at typ, 65.8 dB at slow and 59.3 dB at fast, against 218 dB on the schematic. These are runs of the core_yfeed bench of commit a94a6c4 on the core of commit f5ca020 (`signoff sim signoff/conquad_core.toml core_yfeed --corner typ`, and slow and fast).

**Cause.** The Metal3 trunks of SP, SN, YP and YN ran side by side in that order over about 110 um, so SN alone had a y trunk beside it.

The D trunks ran in the order D1 D2 D3 D4 across the channel between the columns. D1 and D3 follow YP, D2 and D4 follow YN, D1 and D2 feed SP, and D3 and D4 feed SN. A coupling between a YP trunk of one summing node and a YN trunk of the other adds 2jw(C23 - C14) y to the output. The extraction gave 12.8 fF from D2 to D3, which were neighbours, and 1.4 fF from D1 to D4, which were not.

**Fix.** The trunks run as YP, YN, ground, SP, SN, ground, with both ground tracks tied to the follower column's ring. The extraction now gives 10.8 fF and 10.7 fF from YP and YN to SN, 9.9 fF and 10.7 fF to SP, and 19.0 fF and 18.8 fF from SP and SN to VSS. The remaining 0.8 fF on SP comes from the follower rows next to the column's top dummy.

The D trunks run in the order D1 D4 D3 D2, which makes both pairs neighbours of the same length. The extraction gives 13.0 fF from D1 to D4 and 13.0 fF from D2 to D3, while D1 to D2 and D3 to D4, which land on one summing node each, take the other neighbour couplings. The table below gives the tones before and after. Its y rows are runs of the same bench on commit a94a6c4, and its x rows hand runs of a copy of that deck with x the sine and y zero on the same two cores. The area stays 23,348 um2, and DRC, LVS and the own rule measure stay clean.

| Tone below full scale | Corner | D1 D2 D3 D4 | D1 D4 D3 D2 |
|---|---|---|---|
| y, x zero | typ | 62.1 dB | 84.1 dB |
| y, x zero | slow | 65.8 dB | 87.8 dB |
| y, x zero | fast | 59.3 dB | 81.4 dB |
| x, y zero | typ | 115.4 dB | 129.0 dB |
| x, y zero | slow | 119.3 dB | 134.7 dB |
| x, y zero | fast | 112.5 dB | 124.8 dB |

The project row core_yfeed holds the y tone at least 70 dB below full scale at every corner.
