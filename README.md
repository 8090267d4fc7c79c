<!-- ========================================================================== -->
<!-- README.md : CONQUAD four-quadrant multiplier macro                          -->
<!-- ========================================================================== -->

# CONQUAD

CONQUAD is a four-quadrant analog multiplier macro on IHP SG13G2 for an
impedance-sensing chip. It demodulates a sensor's AC response (y) against the
chip's sine excitation (x) and gives a differential output proportional to
x·y, whose average is the in-phase part of the response. It runs from one
supply of 1.08 V to 1.32 V over -40 °C to 85 °C, with sg13_lv MOS devices,
rppd resistors and cap_cmim capacitors.

The core is a linear-region multiplier with source-follower drain injection.
Four triode NMOS carry x on their gates, four NMOS followers driven by y set
their drains, and the cross-coupled drain currents leave a difference current
K·A·x·y at the two summing nodes. A fully differential two-stage Miller OTA
with rppd feedback holds those nodes at virtual ground. A SystemVerilog
sequencer on its own switched rail brings the macro out of power-down.

## 1. Block diagram

The blocks and their connections are shown below.

```
        XP XN                                   Rf, Cf (rppd, cap_cmim)
          |                                  +-----/\/\/--||-----+
   YP YN  v                      VDD         |                   |
     |  +-----------------+   conquad_cmsrc -+--[ conquad_ota ]--+-- OUTP
     +->| conquad_core    |-- SP ------------+--[ 2-stage     ]--+-- OUTN
        | 4 triode NMOS   |-- SN ------------+--[ Miller,CMFB ]  |
        | 4 followers     |              ^   |                   |
        | 4 sinks         |   VS loop ---+   +-----/\/\/--||-----+
        +-----------------+
                 ^ VBN
   IBIAS --> conquad_bias (mirrors, VS, VOCM, sink preset) <-- EN
   PD, CLK --> conquad_iso (switched rail, clock gate, clamps) <--> conquad_seq
                 --> EN, SHORT, PRECH, READY
```

## 2. Pins

The macro's pins are listed below. The analog inputs are driven through 1 kΩ,
and each output carries 2 pF.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, one supply for the analog blocks and the sequencer |
| XP, XN | input | reference x, common mode 0.85 V, ±75 mV a side at full scale |
| YP, YN | input | signal y, common mode 0.68 V, ±75 mV a side at full scale |
| OUTP, OUTN | output | product, common mode 0.5·VDD, +300 mV at x = y = +150 mV at typical |
| IBIAS | input | 10 µA reference current into the pin, path opened in power-down |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 10 MHz sequencer clock, gated off inside while PD is high; the sequencer counts its falling edges |
| READY | output | high once the wake-up sequence has counted out, with the output within 1% of final |

The summing nodes sit at 2/3·VDD. Each triode device (10u/54u) is sized for the
nominal 300 mV output at typical through Rf of 212 kΩ, and each sink carries
1.25 µA. doc/trade-study.md gives the study behind these sizes and levels.
PD must stay high until VDD is within 1.08 V to 1.32 V, because the sequencer
counts its fixed sequence from the release of its rail-good detector near
0.7 V and READY can otherwise rise while VDD still ramps
(doc/notes/seq-ready-supply-ramp.md). All offsets are untrimmed.

## 3. Results

The figures below are the sign-off's spec/table.md of the CI run (`.ci/run` on a clean clone of commit dfc1e6a with an empty HOME, 14 minutes). In every macro row the core is its extracted layout, and the other blocks are schematics with estimated wire loads, which signoff labels "on the schematic" because not every block is drawn. The yield row is simulated on the extracted core too. Offsets are untrimmed. Rows that are not measured yet are on signoff/pending.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| Linearity: x at full scale, y swept over +/-150 mV, worst deviation from the best-fit line as a share of full scale | at most 1 | 0.11309 | % | fast | met on the schematic |
| Reference feedthrough: x a full-scale 100 kHz sine, y zero, the 100 kHz output below full scale | at least 40 | 112.41 | dB | fast | met on the schematic |
| Integrated differential output noise, 100 Hz to 10 kHz, x at full scale, y zero (.noise estimate) | at most 200 | 113.02 | uV | slow | met on the schematic |
| Wake-up: PD falling to the output within 1% of its final value, x and y at full-scale DC | at most 5 | 1.9721 | us | slow | met on the schematic |
| Power-down supply current | at most 200 | 70.441 | nA | fast | met on the schematic |
| Share of 40 fixed-seed mismatch samples with untrimmed output offset at most 20 mV at x = y = 0 and linearity at most 1.5% | at least 0.95 | 1 |  | slow, mean of 40 samples | met on the schematic |
| Active supply current | at most 400 | 218.12 | uA | typ | met on the schematic |
| Model DC conversion gain against the transistors, x at full scale, y at +/-75 mV | at most 3 | - | % | - | not measured |
| Main function at typical: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.4587 | % | typ | met on the schematic |
| Main function at every corner: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.6613 | % | fast | met on the schematic |
| Phase margin of the differential loop through the rppd feedback | at least 60 | 78.594 | deg | fast | met on the schematic |
| Phase margin of the OTA output common-mode feedback loop | at least 45 | 56.716 | deg | fast | met on the schematic |
| Phase margin of the summing-node common-mode loop that sets the PMOS source current | at least 45 | 73.996 | deg | typ | met on the schematic |
| Sequencer self-checking bench around the model: failed checks | at most 0 | - |  | - | not measured |
| Reset test: outputs unknown after reset | at most 0 | - |  | - | not measured |
| Sequencer routed by the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | - |  | - | not measured |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 | - | ns | - | not measured |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 | - | ns | - | not measured |
| Linearity at typical, stretch | at most 0.5 | 0.092479 | % | typ | met on the schematic (stretch) |
| Bandwidth from y to the output, stretch | at least 1 | 1.6548 | MHz | slow | met on the schematic (stretch) |
| Signed differential output at x = y = +150 mV, best-fit line | at least 270, at most 330 | 304.17 | mV | typ | met on the schematic |
| Rail-up from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.071 | cycles | typ | met on the schematic |
| VDD ramp with PD low from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.71 | cycles | typ | met on the schematic |
| Least saturation margin of the core, source, VS-loop pair and OTA pair devices over the y sweep | at least 30 | 76.605 | mV | slow | met on the schematic |
| Least saturation margin at the fast corner with the supply at 1.08 V | at least 30 | 60.685 | mV | fast vdd=1.08 | met on the schematic |
| Linearity at the fast corner with the supply at 1.08 V | at most 1 | 0.10268 | % | fast vdd=1.08 | met on the schematic |
| Reference feedthrough of each of 40 mismatch samples, static bias, against its own full scale | at least 40 | 51.579 | dB | slow sample 9 | met on the schematic |
| Worst of IOTA, ICM and a core sink's current against nominal | at most 10 | 5.6429 | % | fast | met on the schematic |
| Wake-up at the fast corner with the supply at 1.08 V | at most 5 | 2.0618 | us | fast vdd=1.08 | met on the schematic |
| Output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.20723 | % | fast | met on the schematic |

The locked feedthrough row holds the macro without mismatch, where only the extracted core's wiring breaks the cancellation of x. The feedthrough_mismatch row gives the figure that bears on silicon, 51.6 dB for the worst of 40 samples at slow.

The drawn core (signoff/conquad_core.toml) ends in SIGNOFF PASS in the same run, with no DRC error, an LVS match and its rows on the extracted netlist, as listed below.

| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| Core alone, extracted: I(SP) - I(SN) with x at full scale and y swept over +/-150 mV, summing nodes held at 0.6 VDD; worst deviation from the best-fit line as a share of full scale | at most 1 | 0.10948 | % | fast | met |
| Core alone, extracted: linearity of I(SP) - I(SN) as in the locked row, summing nodes held at the built level of 2/3 VDD | at most 1 | 0.11267 | % | fast | met |

The core measures 23,348 um2 (about 114 um by 205 um, doc/conquad_core_layout.png) and carries 2.2 pF of extracted wiring, most of it on the sink gate line VBN. Its sinks and followers are interdigitated so that every device shares the column's centroid, with a dummy at each column end and a substrate ring round every unit. A scratch KLayout script, which is not kept, found every N+ point within 5.4 um of a tie. The project's own rule script for LU.b and the wide-metal rules is still open (signoff/pending). The triode quad is one column, MT1 MT4 MT2 MT3 MT3 MT2 MT4 MT1, rather than two rows, because two rows of two halves a device can centre each x phase only as a pair. With two units a device, the followers' and the triode devices' second moments are not equal, so only a linear gradient cancels there.

In the make trade run of doc/trade-study.md (candidate M, the built core), the x pin capacitance is 14.3 pF at typical, including the source preset's replica, and the x input lags by 0.26 degrees at 50 kHz through 1 kohm. The untrimmed output offset sigma there is 5.2 mV over 40 samples at slow, on the schematic core.

## 4. Set-up

The project needs the sign-off command `signoff`, which is installed on the
design machine and is not part of this repository. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
list of open items, signoff/pending.

The main job builds everything from source, the drawn core included, and
runs the sign-off of both configurations, signoff/conquad_core.toml (the
drawn core, kind analog) and signoff/conquad.toml (the macro, kind models):

    make signoff

The project's own tests run with:

    make test

CI runs both through `.ci/run`, which also installs what they use and prints
signoff/pending. Two records take too long for CI and are make targets whose
tables are quoted in doc/: `make trade` (the core trade study,
doc/trade-study.md) and `make crossings` (the shortest benches at the corner
crossings, doc/crossings.md). `make layout-png` redraws the layout plot.

## 5. Repository

The repository is laid out as listed below.

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, and the two tops |
| rtl/ | the sequencer and its synthesis onto kit cells |
| layout/ | the drawn core's Magic script and its plot script |
| benches/ | ngspice decks, their measurement module, the trade study and the crossings run |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | the design review table, the trade study, the crossings record, the design notes and the layout plot |
| tests/ | tests of the measurement and record code with their input files, and planted faults |
