<!-- ============================================================================== -->
<!-- bias-powerdown-leakage.md : power-down current traced to devices -->
<!-- ============================================================================== -->

# Power-down current traced to devices

**Failure.** The powerdown bench at fast gave 236.5 nA with the clock running and 236.0 nA with it stopped, against the 200 nA limit.

**Cause.** A trial copy of the bench at fast, 1.32 V and 85 C, with a 0 V source in the supply of each block and each kit cell of conquad_iso and the terminal currents of every device, split the 236 nA as follows.

| Block | nA | Main paths |
|---|---|---|
| conquad_cmsrc | 97.7 | VGP pull-up feeding back through the output mirror into its headed rail (56), replica header (16), preset and mirror paths |
| conquad_iso | 87.6 | PRECH held high on the preset switch gates (40), ENB on six NMOS pull-downs of 1u/0.5u (15), clock gate and clamp cells |
| conquad_bias | 29.0 | VBP pulled up to VDD, leaking through the reference NMOS and its cut (23), divider top switch (3) |
| conquad_ota | 15.8 | header (8), first-stage loads and CMFB pull-ups on VDD (6) |
| READY buffer of the bench | 5.9 | kit buffer with its input low |

An off NMOS leaks 2 to 5 nA per um of width here even at L = 10 um, and an NMOS gate at 1.32 V tunnels about 5 nA per um2, while an off PMOS of L = 1 to 2 um leaks about 0.15 nA per unit of W/L. So every path from VDD must pass an off PMOS, and no NMOS gate may sit at the supply.

**Fix.** PRECH and SHORT are built like EN in conquad_iso and are low in power-down. The clock gate is one NOR. Every ENB pull-down in conquad_bias and conquad_ota is 0.15u/0.5u. The PMOS mirror of conquad_bias sits in its own well behind a header on ENB, so VBP no longer reaches VDD. Every PMOS of conquad_ota, wells included, sits on the headed rail VDDO, so its current is the off current of one 60u/2u header. With the summing-node block of the same revision, the powerdown bench at fast gave 74.2 nA with the clock stopped and 73.5 nA with it running, and the trial copy split it as follows.

| Block | nA | Devices |
|---|---|---|
| conquad_cmsrc | 30.0 | GE pull-up XMPU through the preset stack (12), VGP pull-up XMOF1 (6), sources XMP1 and XMP2 (6), replica pull-up XMRU (3), header XMH (2) |
| conquad_iso, kit cells | 18.6 | xclock 4.0, xgood 2.5, xhold 2.3, rail header 1.5, each clamp pair 2.0 |
| conquad_iso, gate loads on ENB | 9.8 | three 1u/0.5u pull-downs of conquad_cmsrc (7.5), three 0.15u/0.5u pull-downs of conquad_bias and conquad_ota (1.6), PMOS header gates (0.7) |
| conquad_ota | 5.1 | header XMH |
| conquad_bias | 4.7 | divider top switch XMDT (3.1), mirror header XMHB (1.8) |
| READY buffer of the bench | 5.9 | kit buffer with its input low |
| conquad_core | 0 | no path from VDD |

The IBIAS pin draws a further 18.2 nA through the stacked series switches into the IB0 pull-down. It is not supply current and is printed apart.

The three ENB pull-downs of conquad_cmsrc at 0.15u/0.5u would take about 6 nA more off the total.
