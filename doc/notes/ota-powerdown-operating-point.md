<!-- ============================================================================== -->
<!-- ota-powerdown-operating-point.md : power-down operating point by stepping only -->
<!-- ============================================================================== -->

# Power-down operating point found by stepping only

**Failure.** In wake-up mismatch samples at ss, 1.32 V, -40 C with wcs passives, the power-down operating point failed with a singular matrix at the OTA's feedback and degeneration nodes in two samples of six, so those samples gave no wake-up figure.

**Cause.** In power-down every PMOS of the OTA sits behind its off header on the headed rail VDDO. With nothing else on it, VDDO floated, and so did the tails and the switched-off divider behind it. Their levels were then set only by ratios of off-state leakage, and the matrix became singular.

**Fix.** XMOFH, a 0.15u/0.5u NMOS on ENB, holds VDDO low in power-down. It is small against the header's leakage, and the power-down current at fast rose from 70.4 nA to 77.8 nA with the other changes of the same revision. The crossings run (`make crossings` on commit f0ddae7, CONQUAD corner crossings, section 3) now takes the wakeup bench at that crossing on the nominal netlist and 10 fixed-seed samples, and every one converged.

**Still seen.** Newton's method alone finds the power-down operating point in none of these runs. ngspice reaches it by dynamic gmin stepping in 5 of the 10 samples and by its transient op, after gmin and source stepping failed, in the nominal run and the other 5. Newton's method fails at typ and fast too, at 1.08 V and at each corner's own supply, where source stepping or gmin stepping finds the point (`signoff sim signoff/conquad.toml wakeup --corner typ,fast` on commit b9d6eb7). The transient op can leave a bistable node where its ramp happened to put it. The samples show no sign of one, since the wake-up of those found by the transient op (1.887 to 1.912 us) and of those found by gmin stepping (1.864 to 1.923 us) span the same range, with the output within 0.072 % of final at READY in all of them.
