.. =============================================================================
.. design_review.rst : review findings on the CONQUAD plan and their cover
.. =============================================================================

CONQUAD design review
=====================

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was shown with a failing case, and the plan was changed
before the circuits were drawn up. The table gives the failing case, its
severity, the fix in the design and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - In power-down at fast, 85 C and 1.32 V the sequencer's kit flip-flops
       and buffers leak well over half of the 200 nA budget, and a running
       clock adds more. A supply-free co-simulation of the logic would hide it.
     - high
     - The sequencer sits on a rail cut by a long-channel PMOS header, CLK is
       gated by PD at the input, and always-on kit cells clamp the controls.
     - powerdown bench, sequencer as kit cells, CLK running and stopped
   * - D2
     - Precharging the summing nodes to a reference tied the core current to a
       weak divider, which collapsed, and the summing-node loop saw no error
       until release.
     - high
     - PRECH only equalises SP with SN and SHORT only OUTP with OUTN. The
       summing-node loop and the output CMFB run from EN, and the references
       feed gates only.
     - wakeup bench, which prints VS and VOCM at the end of the bias phase
   * - D3
     - At slow, the large source and sink gate lines take several
       microseconds to charge from a loop's small output current, so the
       output settles after READY.
     - high
     - The sink line is preset from four sink units with a boost while PRECH
       is high. The source line is preset from a replica of the core that
       follows its demand (third review, F3 and F11).
     - wakeup and ready_settled rows at every corner, wakeup_fast_low
   * - D4
     - The summing-node loop has a gain of about 50 through Rf and a pole near
       0.5 MHz at the summing nodes. An undegenerated transconductor on the
       gate line crosses over with under 20 degrees of phase margin.
     - medium
     - The loop's transconductor is degenerated and divided down to about
       3.4 uS. The stability bench of the CI run in README section 3 gives 74
       to 79 degrees of phase margin at the three corners, and the crossings
       run at least 70.6 degrees.
     - stability_cm_in row, loop broken at the source gate line with the
       output CMFB closed
   * - D5
     - At the fast process, 85 C and 1.08 V, a summing-node level near half
       the supply leaves the followers too little drain voltage at full-scale
       y, and they compress the output.
     - high
     - The summing nodes sit at 2/3 VDD and the output common mode at 0.5 VDD,
       and the y common mode is 0.68 V (third review, F2).
     - saturation_margin_low and linearity_fast_low rows, and the crossings
       run (doc/crossings.md)
   * - D6
     - A bridge's default high level of 1.0 V leaves the kit buffers behind the
       sequencer partly on at 1.32 V.
     - medium
     - Every bridge states out_low 0, out_high at the supply and its edges.
     - powerdown row
   * - D7
     - Shunting IBIAS to ground in power-down keeps the reference current
       flowing, and an ideal bench source hides or breaks the path.
     - medium
     - A series switch opens the IBIAS path in power-down. Benches feed IBIAS
       from a kit PMOS mirror on a supply of its own.
     - powerdown bench, which prints the IBIAS pin current
   * - D8
     - At slow, two sinks near the ends of the y sweep fall close to
       saturation and lose current in a way that is odd in x and y.
     - medium
     - The sinks run at 1.25 uA near moderate inversion, and the x and y
       common modes of 0.85 V and 0.68 V come from the trade study
       (doc/trade-study.md).
     - saturation_margin row, whose figure includes every sink at both ends
       of the sweep

2. Second review
----------------

A second reading of the plan raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PD falling turns on the sequencer's rail and releases its clear on the
       same edge, so the flip-flops can power up in a random state with no
       clear active and raise READY at once. The same holds when VDD ramps up
       with PD already low.
     - high
     - The always-on logic holds the clear and the clamps until the switched
       rail is up, with a delay on the release.
     - railup_ready and powerup_ready rows, kit-cell sequencer started with
       every flop set, at every corner
   * - R2
     - The plan's gain formula carried a factor of 4 that holds only for
       per-side amplitudes. Sized by it, the output would be a quarter of
       full scale, and every ratio row, and a swapped output, would still pass.
     - high
     - The core is sized from I(SP) - I(SN) = K A x y with differential x and
       y.
     - fullscale_typ row, signed OUTP - OUTN at x = y = +150 mV

3. Review of the first cut
--------------------------

The first cut was reviewed by reading its netlists and by simulating it
outside CI on the schematic. Each finding below was shown with a measured
case. The fixes were made on the schematic and then rerun with the core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At slow, -40 C and 1.08 V a series PMOS switch in the bias line sat at
       threshold and starved every mirror, so IOTA was 3.5 uA and each sink
       0.9 uA. The OTA's CMFB series switches dropped 81 mV the same way.
     - high
     - Every switch in a bias path has the full supply on its gate when on.
       The reference NMOS mirror is cut at its sources on EN, the PMOS mirror
       sits behind one header on ENB, and the CMFB series switches are gone
       because every PMOS of the OTA sits on its headed rail.
     - bias_currents row at every corner, and the rerun of every slow row
   * - F2
     - At the fast process, 85 C and 1.08 V the followers sat 47 mV inside
       triode at full-scale y and linearity was 0.54%.
     - high
     - The summing nodes sit at 2/3 VDD and the y common mode is 0.68 V,
       chosen in the trade study.
     - saturation_margin, saturation_margin_low and linearity_fast_low rows
   * - F3
     - At fast with 1.08 V the wake-up took 11 to 12 us, because a fixed
       source line preset lifted the summing nodes through Rf and the
       summing-node loop recovered slowly. READY rose before the output was
       within 1%.
     - high
     - The source line is preset from a replica of the core, and the loop's
       sense pair stays in saturation (F13), so that it recovers at its full
       transconductance. SETTLE_CYCLES is 21, at least 1.1 us after the
       slowest case of the crossings. At the slow process with 1.08 V and
       85 C, which the crossings lack, READY still rises before the output
       is within 1% (datasheet section 9).
     - wakeup, wakeup_fast_low and ready_settled rows, and the crossings run
   * - F4
     - The output CMFB loop had 43.3 degrees at ss with bcs passives,
       measured with the starved bias of F1.
     - medium
     - The CMFB series switches, which added a pole inside the loop, are gone
       (F1). With the mended bias the loop keeps at least 56 degrees at every
       corner and crossing, and the error amplifier's gain was not lowered.
     - stability_cm_out row, and the crossings run
   * - F5
     - The feedthrough row read over 200 dB because the nominal schematic
       cancels x exactly.
     - medium
     - A static deck runs 40 mismatch samples at slow, each against its own
       full scale. Followers and triode devices are common-centroid in the
       drawn core.
     - feedthrough_mismatch row
   * - F6
     - Power-down was 214 nA at fast against 200 nA.
     - high
     - PRECH and SHORT are low in power-down, every ENB pull-down of the
       bias and the OTA is 0.15u/0.5u, the PMOS mirrors sit behind headers,
       and NMOS series cuts on EN keep the summing-node loop's mirrors off
       the pulled-up gate line. The current is attributed by device in the
       design note Power-down current traced to devices.
     - powerdown row
   * - F7
     - Noise was 118 uV at typ and 129 uV at slow, mostly from the PMOS
       sources.
     - medium
     - The trade study lowered the core current and the sinks' current and
       transconductance, and kept the sources' area, since a larger source
       loses its drain headroom at slow.
     - noise row, doc/trade-study.md
   * - F8
     - The triode devices put about 27 pF on each x pin, which lags x by
       0.5 degrees at 50 kHz through 1 kohm.
     - medium
     - The triode devices are 10u/54u, 540 um2 in place of 980 um2.
     - xinput bench, function rows, doc/trade-study.md
   * - F9
     - At fast the sink master sat deep in weak inversion, and the sinks
       carried 9 to 12% more than it.
     - medium
     - The sinks are 40u/40u at 1.25 uA, nearer moderate inversion, and the
       master's copy is trimmed 4% long for the sinks' higher drains.
     - bias_currents row
   * - F10
     - The plan's area and gain formula did not match the built core.
     - low
     - The drawn core gives its area, and the core is sized from
       K A x y.
     - conquad_core.area_um2 in the drawn core's sign-off, fullscale_typ row

4. Review of plan revision 3
----------------------------

A further reading of the revised plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F11
     - A replica preset can't be exact, since each uA of imbalance moves a
       summing node by about 0.2 V through Rf. A replica under a header that
       the sources lack, without the Rf current and with its follower's drain
       far from VS, reads about 10% high.
     - high
     - The replica source sits on VGP with no switch in its gate loop, its
       drain is held near VS by a follower loop, and its triode devices and
       followers take the input pins. The Rf current is stood in for by a
       fixed 0.24 uA, which is within about 0.5% of the source current at
       every corner. The preset only shortens the excursion and the loop
       finishes the settling.
     - wakeup rows at every corner, and the crossings run
   * - F12
     - A dead-zone booster on the summing-node loop overshoots or
       limit-cycles.
     - high
     - No booster. The loop's sense pair was brought out of triode, which
       gives it 3 to 10 times its former large-signal current at the same
       transconductance, and the rows hold without a class-AB output.
     - stability_cm_in row, wakeup rows
   * - F13
     - With VS at 2/3 VDD the loop's sense pair sat about 90 mV inside
       triode at fast and 1.08 V, because its diode loads pinned its drains.
     - medium
     - The loads are wide and long, near weak inversion, so that their Vsg
       sits near threshold.
     - saturation_margin and saturation_margin_low rows
   * - F14
     - With VDD ramping over 100 us and PD low, READY rises while VDD still
       ramps.
     - medium
     - PD must stay high until VDD is within its range, as a condition of
       READY. A 100 us ramp at typ gave READY at 61.8 us with VDD at 0.74 V
       (design note: READY rises while the supply still ramps).
     - the recorded ramp run
   * - F15
     - The extracted core's devices are renumbered, so margins read from
       device parameters can't run in CI.
     - medium
     - Every margin is taken from node voltages against the Vdsat of a kit
       replica in the bench at the same terminal voltages.
     - saturation_margin rows on the extracted core

5. Review of the built macro
----------------------------

The macro with both configurations in sign-off was reviewed by reading its
netlists, benches, layout script, model, logic and flow, and by simulating
outside CI at the crossings and with mismatch samples. Each finding below was
shown with a measured case. Figures of the fixes come from `signoff sim` runs
on the working tree and from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F16
     - The model's offset and x feedthrough were typed-in zeros in one
       package for every instance, so two I/Q channels could not differ.
     - high
     - OFFSET and FEEDTHROUGH are parameters of each instance of the model,
       with package defaults from the core's block run (its constant term
       and a y = 0 x sweep, through Rf A / (1 + A)). OFFSET_SIGMA 5.9 mV and
       FEEDTHROUGH_SIGMA 0.0043 from 40 samples at slow are written beside
       them (make model-spreads, model/spreads.toml).
     - the model bench prints offset_mv and feedthrough_mv_per_v at every
       corner; a model test in Icarus moves one instance's output by its
       offset and with x by its feedthrough
   * - F17
     - The model's single pole gave -3 dB 7 to 25% below the transistors, and
       could not show their overshoot.
     - medium
     - The response is a second order (FN_MHZ, ZETA) with the -3 dB
       frequency and phase of a closed-loop run of the OTA round the core.
       The model bench also runs the analog top at AC: the model's -3 dB is
       within 0.39 to 0.70% of the transistors' in the CI run.
     - model_bandwidth row, at most 10% at every corner
   * - F18
     - The sequencer bench read its expected edges from the sequencer's own
       parameters, and the model was valid as soon as SHORT and PRECH fell,
       so a release two counts early passed. The rail detector's trip and
       delay in the model were typed in.
     - high
     - The edges 2, 14 and 35 are typed into the bench. The model's outputs
       are NaN after a release earlier than BIAS_SETTLE_NS, which a run of
       conquad_bias gives, and its rail trip and clear delay come from runs
       of conquad_iso (0.53 to 0.76 V, 124 to 242 ns).
     - logic_bench row with the planted faults seq_early_release and
       seq_short_counts (counts 1 and 6), both caught
   * - F19
     - The triode-gate fault reached only the core schematic that the model
       bench characterises, so the model row alone acted as an LVS check.
     - medium
     - The same patch is planted in the drawn core's configuration with
       fails = "lvs", beside a comment that it is a schematic slip.
     - LVS of the drawn core; the model row
   * - F20
     - The D trunks in the order D1 D2 D3 D4 coupled D2 and D3 by 12.8 fF and
       D1 and D4 by 1.4 fF, and the extracted core passed y to its output
       62.1 dB below full scale at 100 kHz at typ (59.3 dB at fast).
     - medium
     - Trunk order D1 D4 D3 D2, which gives 13.0 fF to both pairs: 84.1 dB at
       typ and 81.4 dB at fast, and x feedthrough of the core alone from
       115.4 to 129.0 dB at typ, with the area unchanged at 23,348 um2.
     - core_yfeed row on the extracted core, at least 70 dB at every corner
   * - F21
     - The VSS port was a Metal2 patch 7 um inside the core on one via, and
       54 uA returned through 0.16 um ring Metal1 (0.53 mV at the highest
       VSS node, resistance extracted outside CI).
     - low
     - Metal1 bars outside both columns' source edges, a channel pad and a
       Metal1 and Metal2 rail on the bottom edge with 36 via1 cuts. The rail
       is the port. The highest VSS node sits 0.07 mV above it.
     - LVS and DRC of the drawn core; the own rule measure
   * - F22
     - The datasheet omitted the input common-mode range, output load
       limits, PSRR, CMRR, full scale against temperature, offset at each
       corner and the output state in power-down, and the layout plot had no
       labels or scale.
     - medium
     - `make integration` (benches/integration.py) writes
       doc/integration.md, which the datasheet quotes with its run. The
       layout plot names every unit, the columns, the trunk order and the
       VSS rail, with a 20 um scale bar.
     - doc/integration.md; datasheet section 12; `make layout-png`
   * - F23
     - At ss, 1.32 V, -40 C the sink line VBN was 21 mV short of final at
       READY. The boost charged it only while PRECH was high, and an I/Q
       macro doubles the gate on the line.
     - medium
     - The boost runs from EN to READY, and each channel's conquad_bias_out
       adds six sink units at 7.5 uA, so the preset scales with the gate on
       the line (design note: Sink line short of its final value at READY). VBN is within 0.44 mV
       of final at READY for one channel and 0.80 mV for two, at every
       corner of the CI run.
     - vbn_at_ready and iq_vbn_at_ready rows, at most 5 mV; the wakeup
       benches print VBN at READY
   * - F24
     - The source-line preset drew 6.2 to 8.0 uA through its replica and
       10 uA of IPS in operation, for a function used for 1.2 us.
     - medium
     - The replica is cut at both ends after PRECH and its follower parted
       from VGP, so that nothing that moves at the release reaches the source
       gate line (design note: Replica cut after PRECH kicked the source
       gate line), and each channel's
       IPS is cut after PRECH in conquad_bias_out. The single macro drew
       201.5 uA at typ after this fix against 218.1 uA, and 183.4 uA with
       the OTA's output sinks of F28.
     - active row; iq_active row; the wakeup rows judge the release
   * - F25
     - Two of six wake-up mismatch samples at ss, 1.32 V, -40 C with wcs
       passives failed the power-down operating point, because the OTA's
       headed rail floated.
     - low
     - A 0.15u/0.5u ENB pull-down holds VDDO low in power-down.
     - the crossings record (make crossings, CONQUAD corner crossings
       section 3): the wakeup bench at ss, 1.32 V, -40 C, wcs on the
       nominal netlist and 10 fixed-seed samples, all converged, 1.86 to
       1.92 us

6. Review of plan revision 4
----------------------------

A fresh reading of revision 4 and the built netlists, by hand calculation,
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F26
     - The I/Q phase taken as atan2 of one run's two averages reads offset,
       about 2 degrees for each sigma of untrimmed offset at typ.
     - high
     - I and Q are each half the difference of the averages with y and with
       y inverted, in one transient, so that offset and y feedthrough drop
       out. The phase's spread over 40 mismatch samples is a record.
     - iq_phase row, within 0.5 degrees at every corner; the phase record (make iq-records, CONQUAD I/Q records section 2):
       40 samples at slow, sigma 0.017 degrees, all within 0.5 degrees
   * - F27
     - The source block's two PMOS sources drawn as one interdigitated row
       would be about 693 um long, with the pair that sets most of the
       offset spread over the longest distance.
     - high
     - A two-dimensional common-centroid array, when the source block is
       drawn.
     - not built yet; listed in signoff/pending
   * - F28
     - With blocks unchanged the pair would draw 416 uA against 400 uA.
     - medium
     - The preset cuts of F24, and the OTA's output sinks at 32 uA in place
       of 40 uA, which leaves at least 55 degrees on the output CMFB loop.
       The pair draws 348.5 uA at typ, tabulated line by line in the
       datasheet (iq_current bench).
     - iq_active row; active row; stability_cm_out row
   * - F29
     - A locked OTA row on the differential loop would guard the robust loop
       and leave the output CMFB loop, which extraction loads most, to the
       macro alone; the source block's stand-ins left out the summing nodes'
       capacitance.
     - medium
     - Each block's own configuration, when the OTA and the source block
       are drawn, holds its common-mode loop at 45 degrees with the summing
       nodes' capacitance in its bench.
     - not built yet; listed in signoff/pending
