<!-- ============================================================================== -->
<!-- crossings.md : shortest benches at the corner crossings -->
<!-- ============================================================================== -->

# CONQUAD corner crossings

## 1. Cases

The sign-off corners pair the slow process with 1.08 V, -40 C and wcs passives, and the fast process with 1.32 V, 85 C and bcs passives. The specification's ranges also allow the crossings below, which benches/crossings.toml adds as corners of its own. It sits outside signoff/, so CI does not run it.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ff_1v08_hot_bcs | ff | 1.08 V | 85 C | bcs |
| ff_1v08_hot_wcs | ff | 1.08 V | 85 C | wcs |
| ss_1v08_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_1v32_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ss_1v32_cold_wcs | ss | 1.32 V | -40 C | wcs |
| ff_1v08_cold_bcs | ff | 1.08 V | -40 C | bcs |

## 2. Results

`make crossings` (benches/crossings.py) runs the linearity, stability, noise and wakeup benches at each crossing with `signoff sim` and records every row that signoff judges there. Rows that their configuration states at named corners only (fullscale_typ, the fast 1.08 V rows and the single-corner rows) are left out. The core is the extracted layout in every run. The table below is build/crossings/crossings.md of the run on commit 8277e5f, and no row is missed.

| Corner | Bench | Row | Verdict | Figure against limit |
|---|---|---|---|---|
| ff_1v08_hot_bcs | linearity | linearity | met on the schematic | 0.102679 % (at most 1) |
| ff_1v08_hot_bcs | linearity | saturation_margin | met on the schematic | 60.6847 mV (at least 30) |
| ff_1v08_hot_bcs | noise | noise | met on the schematic | 89.10881 uV (at most 200) |
| ff_1v08_hot_bcs | stability | stability_diff | met on the schematic | 76.9781 deg (at least 60) |
| ff_1v08_hot_bcs | stability | stability_cm_out | met on the schematic | 56.1488 deg (at least 45) |
| ff_1v08_hot_bcs | stability | stability_cm_in | met on the schematic | 77.607 deg (at least 45) |
| ff_1v08_hot_bcs | wakeup | wakeup | met on the schematic | 2.06177 us (at most 5) |
| ff_1v08_hot_bcs | wakeup | ready_settled | met on the schematic | 0.30755 % (at most 1) |
| ff_1v08_hot_wcs | linearity | linearity | met on the schematic | 0.102409 % (at most 1) |
| ff_1v08_hot_wcs | linearity | saturation_margin | met on the schematic | 60.4141 mV (at least 30) |
| ff_1v08_hot_wcs | noise | noise | met on the schematic | 107.6792 uV (at most 200) |
| ff_1v08_hot_wcs | stability | stability_diff | met on the schematic | 88.5309 deg (at least 60) |
| ff_1v08_hot_wcs | stability | stability_cm_out | met on the schematic | 67.3221 deg (at least 45) |
| ff_1v08_hot_wcs | stability | stability_cm_in | met on the schematic | 76.2281 deg (at least 45) |
| ff_1v08_hot_wcs | wakeup | wakeup | met on the schematic | 2.3996 us (at most 5) |
| ff_1v08_hot_wcs | wakeup | ready_settled | met on the schematic | 0.447718 % (at most 1) |
| ss_1v08_cold_bcs | linearity | linearity | met on the schematic | 0.034712 % (at most 1) |
| ss_1v08_cold_bcs | linearity | saturation_margin | met on the schematic | 76.5996 mV (at least 30) |
| ss_1v08_cold_bcs | noise | noise | met on the schematic | 93.14785 uV (at most 200) |
| ss_1v08_cold_bcs | stability | stability_diff | met on the schematic | 85.0623 deg (at least 60) |
| ss_1v08_cold_bcs | stability | stability_cm_out | met on the schematic | 60.6184 deg (at least 45) |
| ss_1v08_cold_bcs | stability | stability_cm_in | met on the schematic | 81.0323 deg (at least 45) |
| ss_1v08_cold_bcs | wakeup | wakeup | met on the schematic | 1.80727 us (at most 5) |
| ss_1v08_cold_bcs | wakeup | ready_settled | met on the schematic | 0.1121 % (at most 1) |
| ff_1v32_hot_wcs | linearity | linearity | met on the schematic | 0.111801 % (at most 1) |
| ff_1v32_hot_wcs | linearity | saturation_margin | met on the schematic | 85.097 mV (at least 30) |
| ff_1v32_hot_wcs | noise | noise | met on the schematic | 107.7922 uV (at most 200) |
| ff_1v32_hot_wcs | stability | stability_diff | met on the schematic | 90.3327 deg (at least 60) |
| ff_1v32_hot_wcs | stability | stability_cm_out | met on the schematic | 68.0461 deg (at least 45) |
| ff_1v32_hot_wcs | stability | stability_cm_in | met on the schematic | 70.6021 deg (at least 45) |
| ff_1v32_hot_wcs | wakeup | wakeup | met on the schematic | 2.0995 us (at most 5) |
| ff_1v32_hot_wcs | wakeup | ready_settled | met on the schematic | 0.205992 % (at most 1) |
| ss_1v32_cold_wcs | linearity | linearity | met on the schematic | 0.0399865 % (at most 1) |
| ss_1v32_cold_wcs | linearity | saturation_margin | met on the schematic | 74.3955 mV (at least 30) |
| ss_1v32_cold_wcs | noise | noise | met on the schematic | 113.4915 uV (at most 200) |
| ss_1v32_cold_wcs | stability | stability_diff | met on the schematic | 98.8807 deg (at least 60) |
| ss_1v32_cold_wcs | stability | stability_cm_out | met on the schematic | 73.1327 deg (at least 45) |
| ss_1v32_cold_wcs | stability | stability_cm_in | met on the schematic | 74.296 deg (at least 45) |
| ss_1v32_cold_wcs | wakeup | wakeup | met on the schematic | 1.88683 us (at most 5) |
| ss_1v32_cold_wcs | wakeup | ready_settled | met on the schematic | 0.132102 % (at most 1) |
| ff_1v08_cold_bcs | linearity | linearity | met on the schematic | 0.105232 % (at most 1) |
| ff_1v08_cold_bcs | linearity | saturation_margin | met on the schematic | 70.9291 mV (at least 30) |
| ff_1v08_cold_bcs | noise | noise | met on the schematic | 100.3399 uV (at most 200) |
| ff_1v08_cold_bcs | stability | stability_diff | met on the schematic | 84.7986 deg (at least 60) |
| ff_1v08_cold_bcs | stability | stability_cm_out | met on the schematic | 60.3127 deg (at least 45) |
| ff_1v08_cold_bcs | stability | stability_cm_in | met on the schematic | 82.7217 deg (at least 45) |
| ff_1v08_cold_bcs | wakeup | wakeup | met on the schematic | 2.16431 us (at most 5) |
| ff_1v08_cold_bcs | wakeup | ready_settled | met on the schematic | 0.0900899 % (at most 1) |

## 3. Runs outside the table

A 100 us VDD ramp with PD held low, at typical with the sequencer as kit cells, released the sequencer's clear with VDD at 0.70 V and raised READY at 61.8 us with VDD at 0.74 V, while the output was still 98.8% from its final value. The output came within 1% of final at 78.4 us, with VDD at 0.94 V. PD must therefore stay high until VDD is within its range (doc/notes/seq-ready-supply-ramp.md). The run was a scratch copy of benches/powerup.sp with the ramp lengthened, which is not kept in the project.
