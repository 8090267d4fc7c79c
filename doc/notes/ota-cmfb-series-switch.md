<!-- ============================================================================== -->
<!-- ota-cmfb-series-switch.md : CMFB series switches slow the CM loop -->
<!-- ============================================================================== -->

# CMFB series switches in the load line

**Failure.** With the first cut's OTA, the stability bench at ss, 1.08 V, -40 C with bcs passives gave the output CMFB loop 52.6 degrees (run with the present core and summing-node loop), and the fast corner 50.3 degrees, against 45.

**Cause.** The series PMOS switches XMS1 and XMS2 between the CMFB pair and the PL diodes had their source at PL, one Vsg below VDD, and their gate at 0 V. Near threshold at slow, their resistance and channel capacitance added a pole inside the loop. A trial OTA without them, drivers unchanged, gave 65.6 degrees at the same crossing.

**Fix.** The switches are gone. The PL diodes, the first-stage loads and the drivers share one header on ENB (VDDO) with their wells, which is the power-down cut for every PMOS of the OTA. The CMFB loop then has 64.4, 71.8 and 56.7 degrees at typ, slow and fast, and 60.6, 56.2, 67.3, 68.0, 73.1 and 60.3 degrees at ss 1.08 V -40 C bcs, ff 1.08 V 85 C bcs, ff 1.08 V 85 C wcs, ff 1.32 V 85 C wcs, ss 1.32 V -40 C wcs and ff 1.08 V -40 C bcs (scratch crossings configuration, stability bench). The CMFB pair's gain was not changed.
