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

A second macro, conquad_iq, holds two such channels on one y input with one
bias block and one sequencer, so that the chip reads the in-phase and
quadrature parts of the sensor response at once from two references 90°
apart. The single-channel conquad is the specification's macro, and the I/Q
macro is judged by rows of the project's own (datasheet section 13).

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
| READY | output | high once the wake-up sequence has counted out |

At the typ, slow and fast corners the output is within 1% of its final value
when READY rises. At the slow process with 1.08 V and 85 °C READY rises before
the output is within 1%, and the output settles within the wake-up limit.

The summing nodes sit at 2/3·VDD. Each triode device (10u/54u) is sized for the
nominal 300 mV output at typical through Rf of 212 kΩ, and each sink carries
1.25 µA. doc/trade-study.md gives the study behind these sizes and levels.
PD must stay high until VDD is within 1.08 V to 1.32 V, because the sequencer
counts its fixed sequence from the release of its rail-good detector near
0.7 V and READY can otherwise rise while VDD still ramps
(doc/notes/seq-ready-supply-ramp.md). All offsets are untrimmed.

## 3. Results

doc/datasheet.md is the macro's datasheet: pins, operating conditions, every
row at every corner with its source, inputs, supply current, wake-up, noise,
offsets, the real-number model, the sequencer, layout and area, with its
plots. The table below gives each row's worst figure from the CI run
(`.ci/run` on a clean clone of commit e563664 with an empty HOME, 22
minutes), written by doc/results.py from the run's report. In every macro row
the core is its extracted layout and the other blocks are schematics with
estimated wire loads. Offsets are untrimmed. Open items are on
signoff/pending.

<!-- results conquad worst -->
| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| Linearity: x at full scale, y swept over +/-150 mV, worst deviation from the best-fit line as a share of full scale | at most 1 | 0.1128 | % | fast | met |
| Reference feedthrough: x a full-scale 100 kHz sine, y zero, the 100 kHz output below full scale | at least 40 | 124.7 | dB | fast | met |
| Integrated differential output noise, 100 Hz to 10 kHz, x at full scale, y zero (.noise estimate) | at most 200 | 113 | uV | slow | met |
| Wake-up: PD falling to the output within 1% of its final value, x and y at full-scale DC | at most 5 | 2.161 | us | fast | met |
| Power-down supply current | at most 200 | 77.84 | nA | fast | met |
| Share of 40 fixed-seed mismatch samples with untrimmed output offset at most 20 mV at x = y = 0 and linearity at most 1.5% | at least 0.95 | 1 |  | slow, mean of 40 samples | met |
| Active supply current | at most 400 | 183.4 | uA | typ | met |
| Model DC conversion gain against the transistors, x at full scale, y at +/-75 mV | at most 3 | 0.06318 | % | slow | met |
| Main function at typical: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.331 | % | typ | met |
| Main function at every corner: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.544 | % | fast | met |
| Phase margin of the differential loop through the rppd feedback | at least 60 | 75.96 | deg | fast | met |
| Phase margin of the OTA output common-mode feedback loop | at least 45 | 55.03 | deg | fast | met |
| Phase margin of the summing-node common-mode loop that sets the PMOS source current | at least 45 | 68.76 | deg | slow | met |
| Sequencer self-checking bench around the model: failed checks | at most 0 | 0 |  | typ | met |
| Reset test: outputs unknown after reset | at most 0 | 0 |  | typ | met |
| Sequencer routed by the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 |  | typ | met |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 | 49.07 | ns | typ | met |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.124 | ns | typ | met |
| Linearity at typical, stretch | at most 0.5 | 0.09245 | % | typ | stretch, met |
| Bandwidth from y to the output, stretch | at least 1 | 1.66 | MHz | slow | stretch, met |
| Signed differential output at x = y = +150 mV, best-fit line | at least 270, at most 330 | 304.2 | mV | typ | met |
| Rail-up from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.07 | cycles | typ | met |
| VDD ramp with PD low from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.71 | cycles | typ | met |
| Least saturation margin of the core, source, VS-loop pair and OTA pair devices over the y sweep | at least 30 | 76.61 | mV | slow | met |
| Least saturation margin at the fast corner with the supply at 1.08 V | at least 30 | 62.83 | mV | fast vdd=1.08 | met |
| Linearity at the fast corner with the supply at 1.08 V | at most 1 | 0.1028 | % | fast vdd=1.08 | met |
| Reference feedthrough of each of 40 mismatch samples, static bias, against its own full scale | at least 40 | 51.58 | dB | slow sample 9 | met |
| Worst of IOTA, ICM and a core sink's current against nominal | at most 10 | 5.752 | % | fast | met |
| Wake-up at the fast corner with the supply at 1.08 V | at most 5 | 1.918 | us | fast vdd=1.08 | met |
| Sink gate line VBN's distance from its final value at READY's rise | at most 5 | 0.4382 | mV | fast | met |
| Output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.1224 | % | fast | met |
| Model -3 dB frequency from y to the output against the transistors', x at full scale | at most 10 | 0.7022 | % | fast | met |
| I/Q main function: each output's average against its share of its own channel's DC product, the worse channel | at most 5 | 1.034 | % | fast | met |
| I/Q phase: atan2(Q, I) less 60 degrees, offset-free | at least -0.5, at most 0.5 | -0.405 | deg | fast | met |
| I/Q gain match: the two channels' slopes from a y sweep at x full scale, each of 40 mismatch samples | at most 1 | 0.8228 | % | slow sample 33 | met |
| I/Q wake-up: PD falling to both outputs within 1% of final, x and y at full-scale DC | at most 5 | 2.647 | us | fast | met |
| I/Q wake-up at the fast corner with the supply at 1.08 V | at most 5 | 1.917 | us | fast vdd=1.08 | met |
| I/Q: the farther output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.03567 | % | slow | met |
| I/Q: sink gate line VBN, which drives both cores, against its final value at READY's rise | at most 5 | 0.7932 | mV | typ | met |
| I/Q power-down supply current of the pair | at most 200 | 119.3 | nA | fast | met |
| I/Q active supply current of the pair | at most 400 | 348.5 | uA | typ | met |
<!-- end results -->

The drawn core's own configuration, signoff/conquad_core.toml, adds DRC, LVS
and the rows below on the extracted core and its GDS.

<!-- results conquad_core worst -->
| Row | Limit | Worst | Unit | At | Status |
|---|---|---|---|---|---|
| Core alone, extracted: I(SP) - I(SN) with x at full scale and y swept over +/-150 mV, summing nodes held at 0.6 VDD; worst deviation from the best-fit line as a share of full scale | at most 1 | 0.1095 | % | fast | met |
| Core alone, extracted: linearity of I(SP) - I(SN) as in the locked row, summing nodes held at the built level of 2/3 VDD | at most 1 | 0.1127 | % | fast | met |
| Core alone, extracted: y a full-scale 100 kHz sine, x zero, summing nodes held at 2/3 VDD; 100 kHz tone of I(SP) - I(SN) below the full-scale difference current | at least 70 | 81.39 | dB | fast | met |
| Own measure, drawn core: N+ area outside NWell farther than 20 um from every substrate tie (LU.b) | at most 0 | 0 | um2 | typ | met |
| Own measure, drawn core: wide-metal spacing markers on Metal1 to Metal5 and TopMetal2 | at most 0 | 0 |  | typ | met |
<!-- end results -->

The locked limits of the OTA and of the source block,
signoff/conquad_ota.limits.toml and signoff/conquad_cmsrc.limits.toml, each
hold one common-mode loop row on the block alone, extracted. No configuration
includes them yet, as neither block is drawn, and both wait in
signoff/pending.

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
signoff/pending. Records that take too long for CI are make targets whose
tables are quoted in doc/, as listed below.

| Target | Record |
|---|---|
| make trade | the core trade study, doc/trade-study.md |
| make crossings | the shortest benches at the corner crossings, doc/crossings.md |
| make model-records | long records on the real-number model, doc/model-records.md |
| make model-spreads | the model's offset and feedthrough spreads, model/spreads.toml |
| make model-params | the typical corner's model parameters, model/conquad_params.sv |
| make integration | the integrator records, doc/integration.md |
| make iq-records | the I/Q phase spread and crosstalk records, doc/iq-records.md |
| make plots | the datasheet's plots from the benches' records, doc/*.png |
| make layout-png | the layout plot, doc/conquad_core_layout.png |
| make flow | the sequencer through the kit's OpenROAD flow, build/flow |

`make plots` needs matplotlib, which the CI job does not use.
doc/results.py rewrites the results tables of README.md and doc/datasheet.md
from a finished sign-off run (`python3 doc/results.py build/signoff README.md
doc/datasheet.md`).

## 5. Repository

The repository is laid out as listed below.

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit a block, the channel and control levels, and the tops of both macros |
| rtl/ | the sequencer and its synthesis onto kit cells |
| tb/ | the sequencer's self-checking bench around the model and its reset test |
| model/ | the real-number model, its characterisation from block runs and its long records |
| flow/ | the sequencer's OpenROAD flow settings, constraints and figures |
| layout/ | the drawn core's Magic script, the own rule script and the plot script |
| benches/ | ngspice decks, their measurement module, the trade study and the crossings run |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | the datasheet and its plots, the design review table, the trade study, the crossings and model records, the design notes |
| tests/ | tests of the measurement and record code with their input files, and planted faults |
