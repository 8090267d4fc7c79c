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

doc/datasheet.md is the macro's datasheet: pins, operating conditions, every
row at every corner with its source, inputs, supply current, wake-up, noise,
offsets, the real-number model, the sequencer, layout and area, with its
plots. The table below gives each row's worst figure from the CI run
(`.ci/run` on a clean clone of commit CI_COMMIT with an empty HOME, CI_MINUTES
minutes), written by doc/results.py from the run's report. In every macro row
the core is its extracted layout and the other blocks are schematics with
estimated wire loads. Offsets are untrimmed. Open items are on
signoff/pending.

<!-- results conquad worst -->
<!-- end results -->

The drawn core's own configuration, signoff/conquad_core.toml, adds DRC, LVS
and the rows below on the extracted core and its GDS.

<!-- results conquad_core worst -->
<!-- end results -->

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
| make model-params | the typical corner's model parameters, model/conquad_params.sv |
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
| spice/ | one SPICE subcircuit a block, and the two tops |
| rtl/ | the sequencer and its synthesis onto kit cells |
| tb/ | the sequencer's self-checking bench around the model and its reset test |
| model/ | the real-number model, its characterisation from block runs and its long records |
| flow/ | the sequencer's OpenROAD flow settings, constraints and figures |
| layout/ | the drawn core's Magic script, the own rule script and the plot script |
| benches/ | ngspice decks, their measurement module, the trade study and the crossings run |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | the datasheet and its plots, the design review table, the trade study, the crossings and model records, the design notes |
| tests/ | tests of the measurement and record code with their input files, and planted faults |
