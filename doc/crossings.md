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

`make crossings` (benches/crossings.py) runs the linearity, stability, noise and wakeup benches at each crossing with `signoff sim`, two simulations at a time, and records every row that signoff judges there. Rows that their configuration states at named corners only (fullscale_typ, the fast 1.08 V rows and the single-corner rows) are left out. The core is the extracted layout in every run, and the other blocks are schematics with estimated wire loads. The table below is build/crossings/crossings.md of the run on commit f0ddae7, which took 27.1 minutes with the samples of section 3, and no row is missed.

| Corner | Bench | Row | Verdict | Figure against limit |
|---|---|---|---|---|
| ff_1v08_hot_bcs | linearity | linearity | met on the schematic | 0.102733 % (at most 1) |
| ff_1v08_hot_bcs | linearity | saturation_margin | met on the schematic | 62.8331 mV (at least 30) |
| ff_1v08_hot_bcs | noise | noise | met on the schematic | 89.16272 uV (at most 200) |
| ff_1v08_hot_bcs | stability | stability_diff | met on the schematic | 76.8754 deg (at least 60) |
| ff_1v08_hot_bcs | stability | stability_cm_out | met on the schematic | 56.1776 deg (at least 45) |
| ff_1v08_hot_bcs | stability | stability_cm_in | met on the schematic | 75.7761 deg (at least 45) |
| ff_1v08_hot_bcs | wakeup | wakeup | met on the schematic | 2.52248 us (at most 5) |
| ff_1v08_hot_bcs | wakeup | vbn_at_ready | met on the schematic | 0.8713 mV (at most 5) |
| ff_1v08_hot_bcs | wakeup | ready_settled | met on the schematic | 0.156062 % (at most 1) |
| ff_1v08_hot_wcs | linearity | linearity | met on the schematic | 0.10254 % (at most 1) |
| ff_1v08_hot_wcs | linearity | saturation_margin | met on the schematic | 62.9113 mV (at least 30) |
| ff_1v08_hot_wcs | noise | noise | met on the schematic | 107.7425 uV (at most 200) |
| ff_1v08_hot_wcs | stability | stability_diff | met on the schematic | 88.4193 deg (at least 60) |
| ff_1v08_hot_wcs | stability | stability_cm_out | met on the schematic | 67.3518 deg (at least 45) |
| ff_1v08_hot_wcs | stability | stability_cm_in | met on the schematic | 74.9065 deg (at least 45) |
| ff_1v08_hot_wcs | wakeup | wakeup | met on the schematic | 2.18144 us (at most 5) |
| ff_1v08_hot_wcs | wakeup | vbn_at_ready | met on the schematic | 0.8711 mV (at most 5) |
| ff_1v08_hot_wcs | wakeup | ready_settled | met on the schematic | 0.165577 % (at most 1) |
| ss_1v08_cold_bcs | linearity | linearity | met on the schematic | 0.0345485 % (at most 1) |
| ss_1v08_cold_bcs | linearity | saturation_margin | met on the schematic | 76.6092 mV (at least 30) |
| ss_1v08_cold_bcs | noise | noise | met on the schematic | 93.15998 uV (at most 200) |
| ss_1v08_cold_bcs | stability | stability_diff | met on the schematic | 85.1049 deg (at least 60) |
| ss_1v08_cold_bcs | stability | stability_cm_out | met on the schematic | 60.646 deg (at least 45) |
| ss_1v08_cold_bcs | stability | stability_cm_in | met on the schematic | 70.3271 deg (at least 45) |
| ss_1v08_cold_bcs | wakeup | wakeup | met on the schematic | 1.82639 us (at most 5) |
| ss_1v08_cold_bcs | wakeup | vbn_at_ready | met on the schematic | 0.009 mV (at most 5) |
| ss_1v08_cold_bcs | wakeup | ready_settled | met on the schematic | 0.0629692 % (at most 1) |
| ff_1v32_hot_wcs | linearity | linearity | met on the schematic | 0.112745 % (at most 1) |
| ff_1v32_hot_wcs | linearity | saturation_margin | met on the schematic | 85.1001 mV (at least 30) |
| ff_1v32_hot_wcs | noise | noise | met on the schematic | 107.807 uV (at most 200) |
| ff_1v32_hot_wcs | stability | stability_diff | met on the schematic | 90.3406 deg (at least 60) |
| ff_1v32_hot_wcs | stability | stability_cm_out | met on the schematic | 68.0611 deg (at least 45) |
| ff_1v32_hot_wcs | stability | stability_cm_in | met on the schematic | 68.8874 deg (at least 45) |
| ff_1v32_hot_wcs | wakeup | wakeup | met on the schematic | 2.2334 us (at most 5) |
| ff_1v32_hot_wcs | wakeup | vbn_at_ready | met on the schematic | 0.4343 mV (at most 5) |
| ff_1v32_hot_wcs | wakeup | ready_settled | met on the schematic | 0.246768 % (at most 1) |
| ss_1v32_cold_wcs | linearity | linearity | met on the schematic | 0.0398386 % (at most 1) |
| ss_1v32_cold_wcs | linearity | saturation_margin | met on the schematic | 74.3997 mV (at least 30) |
| ss_1v32_cold_wcs | noise | noise | met on the schematic | 113.5005 uV (at most 200) |
| ss_1v32_cold_wcs | stability | stability_diff | met on the schematic | 98.9059 deg (at least 60) |
| ss_1v32_cold_wcs | stability | stability_cm_out | met on the schematic | 73.148 deg (at least 45) |
| ss_1v32_cold_wcs | stability | stability_cm_in | met on the schematic | 64.1931 deg (at least 45) |
| ss_1v32_cold_wcs | wakeup | wakeup | met on the schematic | 1.89281 us (at most 5) |
| ss_1v32_cold_wcs | wakeup | vbn_at_ready | met on the schematic | 0.3943 mV (at most 5) |
| ss_1v32_cold_wcs | wakeup | ready_settled | met on the schematic | 0.0646542 % (at most 1) |
| ff_1v08_cold_bcs | linearity | linearity | met on the schematic | 0.105076 % (at most 1) |
| ff_1v08_cold_bcs | linearity | saturation_margin | met on the schematic | 70.9298 mV (at least 30) |
| ff_1v08_cold_bcs | noise | noise | met on the schematic | 100.3602 uV (at most 200) |
| ff_1v08_cold_bcs | stability | stability_diff | met on the schematic | 84.7844 deg (at least 60) |
| ff_1v08_cold_bcs | stability | stability_cm_out | met on the schematic | 60.3398 deg (at least 45) |
| ff_1v08_cold_bcs | stability | stability_cm_in | met on the schematic | 74.2558 deg (at least 45) |
| ff_1v08_cold_bcs | wakeup | wakeup | met on the schematic | 2.01172 us (at most 5) |
| ff_1v08_cold_bcs | wakeup | vbn_at_ready | met on the schematic | 0.4039 mV (at most 5) |
| ff_1v08_cold_bcs | wakeup | ready_settled | met on the schematic | 0.131424 % (at most 1) |

## 3. Wake-up mismatch samples at ss_1v32_cold_wcs

The slow process at 1.32 V and -40 C with wcs passives once lost the power-down operating point of two wake-up mismatch samples in six to a singular matrix (design note "Power-down operating point found by stepping only"). The same run of `make crossings` therefore ends with the wakeup bench at that crossing on the nominal netlist and 10 fixed-seed mismatch samples:

    signoff sim benches/crossings.toml wakeup --corner ss_1v32_cold_wcs --samples 10 -j 2 --out build/crossings/wakeup_samples

The table below gives for each run how ngspice found the power-down operating point at the start of the transient, the wake-up time from PD's fall to the output within 1% of final, and the output's distance from its final value at READY's rise. A run that gave no figure would read "no value", with the error line of its log.

| Run | Power-down operating point by | Wake-up | Output error at READY |
|---|---|---|---|
| nominal | transient op | 1.893 us | 0.065 % |
| 1 | transient op | 1.908 us | 0.064 % |
| 2 | transient op | 1.912 us | 0.056 % |
| 3 | transient op | 1.905 us | 0.066 % |
| 4 | dynamic gmin stepping | 1.923 us | 0.061 % |
| 5 | dynamic gmin stepping | 1.864 us | 0.065 % |
| 6 | dynamic gmin stepping | 1.894 us | 0.071 % |
| 7 | dynamic gmin stepping | 1.869 us | 0.069 % |
| 8 | transient op | 1.887 us | 0.060 % |
| 9 | dynamic gmin stepping | 1.899 us | 0.072 % |
| 10 | transient op | 1.892 us | 0.067 % |

Every one of the 10 samples converged. Their power-down operating point was found by transient op in 5 of 10 and dynamic gmin stepping in 5 of 10. The wake-up took 1.864 to 1.923 us, and the worst output error at READY's rise was 0.072 % (sample 9). Newton's method alone found the operating point in none of the runs, which the same design note describes.

## 4. Runs outside the table

A 100 us VDD ramp with PD held low, at typical with the sequencer as kit cells, released the sequencer's clear with VDD at 0.70 V and raised READY at 61.8 us with VDD at 0.74 V, while the output was still 98.8% from its final value. The output came within 1% of final at 78.4 us, with VDD at 0.94 V. PD must therefore stay high until VDD is within its range (doc/notes/seq-ready-supply-ramp.md). The run was a scratch copy of benches/powerup.sp with the ramp lengthened, which is not kept in the project.
