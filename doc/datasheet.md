<!-- ========================================================================== -->
<!-- datasheet.md : CONQUAD multiplier macro datasheet                           -->
<!-- ========================================================================== -->

# CONQUAD four-quadrant analog multiplier

## 1. Description

CONQUAD is a four-quadrant analog multiplier macro on IHP SG13G2 for an
impedance-sensing chip. The chip's sine excitation drives x, the sensor's
response drives y, and the differential output carries k·x·y. Averaged over
whole periods, the output gives the in-phase part of the response. The macro
runs from one supply of 1.08 V to 1.32 V over -40 °C to 85 °C and uses sg13_lv
MOS devices, rppd resistors and cap_cmim capacitors only.

The core is a linear-region multiplier with source-follower drain injection.
Four NMOS in triode carry x on their gates. Four NMOS followers, each with its
own current sink, are driven by y and set the triode drains, and their drains
deliver the triode currents to two summing nodes. The cross-coupled quad
cancels the square terms, so the difference current is K·A·x·y, where K is the
triode devices' transconductance factor and A the followers' source gain. A
fully differential two-stage Miller OTA with continuous-time common-mode
feedback and rppd feedback resistors holds the summing nodes at virtual
ground, and PMOS current sources set by a second common-mode loop supply the
core's common-mode current. A SystemVerilog sequencer on its own switched rail
brings the macro out of power-down.

A second macro, conquad_iq, holds two such channels on one y input, one bias
block and one sequencer, for I/Q demodulation. The chip feeds it two
references 90° apart, and its two outputs average to the in-phase and
quadrature parts of the response at once (section 13).

All offsets are untrimmed. The macro has no trim or calibration input.

## 2. Block diagram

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
   IBIAS --> conquad_bias (mirror, VS, VOCM, sink master) <-- EN
               +--> conquad_bias_out (IOTA, ICM, IPS, sink line boost)
   PD, CLK --> conquad_iso (switched rail, clock gate, clamps) <--> conquad_seq
                 --> EN, SHORT, PRECH, READY, WAKE
```

The blocks are listed below with the file that holds each.

| Block | File | Function |
|---|---|---|
| conquad_core | spice/conquad_core.spice, layout/conquad_core.tcl | triode quad, followers, sinks and dummies, drawn and extracted |
| conquad_cmsrc | spice/conquad_cmsrc.spice | PMOS sources of the summing nodes and their common-mode loop, source-line preset |
| conquad_ota | spice/conquad_ota.spice | two-stage Miller OTA, output CMFB, feedback network, output short |
| conquad_bias | spice/conquad_bias.spice | IBIAS mirror, VS and VOCM divider, sink master, power-down cuts |
| conquad_bias_out | spice/conquad_bias_out.spice | one channel's IOTA, ICM and IPS outputs and its share of the sink line boost |
| conquad_iso | spice/conquad_iso.spice | sequencer rail header, rail-good detector, clock gate, output clamps, wake-up window |
| conquad_seq | rtl/conquad_seq.sv | wake-up sequencer |

The levels above the leaf blocks are listed below.

| Level | File | Contents |
|---|---|---|
| conquad_channel | spice/conquad_channel.spice | conquad_core, conquad_cmsrc and conquad_ota |
| conquad_analog | spice/conquad_analog.spice | one channel, conquad_bias and one conquad_bias_out |
| conquad_control | spice/conquad_control.spice | conquad_iso and the co-simulated conquad_seq |
| conquad | spice/conquad.spice | conquad_analog and conquad_control |
| conquad_iq_analog | spice/conquad_iq_analog.spice | two channels, conquad_bias and two conquad_bias_out |
| conquad_iq | spice/conquad_iq.spice | conquad_iq_analog and conquad_control |

## 3. Pins

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, one supply for the analog blocks and the sequencer |
| XP, XN | input | reference x, common mode 0.85 V, ±75 mV a side at full scale |
| YP, YN | input | signal y, common mode 0.68 V, ±75 mV a side at full scale |
| OUTP, OUTN | output | product, common mode 0.5·VDD |
| IBIAS | input | 10 µA reference current into the pin, path opened in power-down |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 10 MHz sequencer clock, gated off while PD is high; the sequencer counts its falling edges |
| READY | output | high once the wake-up sequence has counted out |

## 4. Operating conditions

The macro is specified under the conditions below. Every figure of this
datasheet was simulated with them.

| Parameter | Value |
|---|---|
| Supply VDD | 1.08 V to 1.32 V |
| Temperature | -40 °C to 85 °C |
| Full scale, x and y | ±150 mV differential each |
| Output at x = y = +150 mV, typical | +300 mV differential nominal (304 mV simulated) |
| Source impedance of every analog input | 1 kΩ |
| Load on each output | 2 pF |
| IBIAS | 10 µA from a PMOS mirror |
| CLK | 10 MHz, 10 ns edges |

The three corners of the sign-off are listed below. Passives move with the
process.

| Corner | MOS | Resistors, capacitors | VDD | Temperature |
|---|---|---|---|---|
| typ | tt | typical | 1.2 V | 27 °C |
| slow | ss | wcs | 1.08 V | -40 °C |
| fast | ff | bcs | 1.32 V | 85 °C |

Full scale at a corner other than typical means the best-fit output at x and y
full scale. In the linearity bench of the CI run it is 304 mV at typical, 500
mV at slow and 203 mV at fast, because the triode devices' transconductance
and the rppd feedback resistors both move with the corner.

PD must stay high until VDD is within its range. The sequencer counts its
fixed sequence from the release of its rail-good detector, so on a slow supply
ramp with PD low READY can rise while VDD still ramps (section 9).

## 5. Electrical characteristics

The table below holds every row of the sign-off at every corner, from the CI
run named in the README. The Source column gives the netlist behind each
figure. Macro rows simulate the drawn core as extracted by Magic, with the
other blocks as schematics with estimated wire loads, and signoff labels them
"on the schematic" for that reason. Stretch rows gate nothing.

<!-- results conquad full -->
| Row | Limit | typ | slow | fast | Other runs | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Linearity: x at full scale, y swept over +/-150 mV, worst deviation from the best-fit line as a share of full scale | at most 1 | 0.09245 | 0.03379 | 0.1128 |  | % | transistors, core extracted | met |
| Reference feedthrough: x a full-scale 100 kHz sine, y zero, the 100 kHz output below full scale | at least 40 | 128.7 | 134.1 | 124.7 |  | dB | transistors, core extracted | met |
| Integrated differential output noise, 100 Hz to 10 kHz, x at full scale, y zero (.noise estimate) | at most 200 | 99.83 | 113 | 89.15 |  | uV | transistors, core extracted | met |
| Wake-up: PD falling to the output within 1% of its final value, x and y at full-scale DC | at most 5 | 1.89 | 2.016 | 2.161 |  | us | transistors, core extracted | met |
| Power-down supply current | at most 200 |  |  | 77.14 |  | nA | transistors, core extracted | met |
| Share of 40 fixed-seed mismatch samples with untrimmed output offset at most 20 mV at x = y = 0 and linearity at most 1.5% | at least 0.95 |  |  |  | 1 (slow, mean of 40 samples) |  | transistors, core extracted | met |
| Active supply current | at most 400 | 183.4 |  |  |  | uA | transistors, core extracted | met |
| Model DC conversion gain against the transistors, x at full scale, y at +/-75 mV | at most 3 | 0.01619 | 0.06318 | 0.044 |  | % | model in Icarus against the analog top, core extracted | met |
| Main function at typical: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.331 |  |  |  | % | transistors, core extracted | met |
| Main function at every corner: two 150 mV 50 kHz sines 60 degrees apart, averaged DC output against half the DC product times cos 60 | at most 5 | 1.331 | 1.166 | 1.544 |  | % | transistors, core extracted | met |
| Phase margin of the differential loop through the rppd feedback | at least 60 | 84.7 | 95.15 | 75.96 |  | deg | transistors, core extracted | met |
| Phase margin of the OTA output common-mode feedback loop | at least 45 | 62.95 | 70.71 | 55.03 |  | deg | transistors, core extracted | met |
| Phase margin of the summing-node common-mode loop that sets the PMOS source current | at least 45 | 70.28 | 68.76 | 70.91 |  | deg | transistors, core extracted | met |
| Sequencer self-checking bench around the model: failed checks | at most 0 | 0 |  |  |  |  | RTL sequencer around the model, Icarus | met |
| Reset test: outputs unknown after reset | at most 0 | 0 |  |  |  |  | RTL and kit-cell netlist, Icarus | met |
| Sequencer routed by the kit's stock OpenROAD flow: DRC and routing violations | at most 0 | 0 |  |  |  |  | routed sequencer, OpenROAD and KLayout | met |
| Worst setup slack at the slow and fast corners with 5% derate | at least 0 | 49.07 |  |  |  | ns | routed sequencer, OpenROAD | met |
| Worst hold slack at the slow and fast corners with 5% derate | at least 0 | 0.124 |  |  |  | ns | routed sequencer, OpenROAD | met |
| Linearity at typical, stretch | at most 0.5 | 0.09245 |  |  |  | % | transistors, core extracted | stretch, met |
| Bandwidth from y to the output, stretch | at least 1 | 2.075 | 1.66 | 2.869 |  | MHz | transistors, core extracted | stretch, met |
| Signed differential output at x = y = +150 mV, best-fit line | at least 270, at most 330 | 304.2 |  |  |  | mV | transistors, core extracted | met |
| Rail-up from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.07 | 34.34 | 34.49 |  | cycles | transistors, core extracted | met |
| VDD ramp with PD low from every sequencer flop set: clock cycles from the clear's release to READY | at least 32 | 34.71 | 34.91 | 34.87 |  | cycles | transistors, core extracted | met |
| Least saturation margin of the core, source, VS-loop pair and OTA pair devices over the y sweep | at least 30 | 81.36 | 76.61 | 85.13 |  | mV | transistors, core extracted | met |
| Least saturation margin at the fast corner with the supply at 1.08 V | at least 30 |  |  |  | 62.83 (fast vdd=1.08) | mV | transistors, core extracted | met |
| Linearity at the fast corner with the supply at 1.08 V | at most 1 |  |  |  | 0.1028 (fast vdd=1.08) | % | transistors, core extracted | met |
| Reference feedthrough of each of 40 mismatch samples, static bias, against its own full scale | at least 40 |  |  |  | worst of 40: 51.58 (slow sample 9) | dB | transistors, core extracted | met |
| Worst of IOTA, ICM and a core sink's current against nominal | at most 10 | 3.052 | 2.039 | 5.752 |  | % | transistors, core extracted | met |
| Wake-up at the fast corner with the supply at 1.08 V | at most 5 |  |  |  | 1.918 (fast vdd=1.08) | us | transistors, core extracted | met |
| Sink gate line VBN's distance from its final value at READY's rise | at most 5 | 0.3453 | 0.0052 | 0.4382 |  | mV | transistors, core extracted | met |
| Output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.09988 | 0.06831 | 0.1224 |  | % | transistors, core extracted | met |
| Model -3 dB frequency from y to the output against the transistors', x at full scale | at most 10 | 0.502 | 0.3875 | 0.7022 |  | % | transistors, core extracted | met |
| I/Q main function: each output's average against its share of its own channel's DC product, the worse channel | at most 5 | 0.9051 | 0.7454 | 1.034 |  | % | transistors, core extracted | met |
| I/Q phase: atan2(Q, I) less 60 degrees, offset-free | at least -0.5, at most 0.5 | -0.328 | -0.2535 | -0.405 |  | deg | transistors, core extracted | met |
| I/Q gain match: the two channels' slopes from a y sweep at x full scale, each of 40 mismatch samples | at most 1 |  |  |  | worst of 40: 0.8228 (slow sample 33) | % | transistors, core extracted | met |
| I/Q wake-up: PD falling to both outputs within 1% of final, x and y at full-scale DC | at most 5 | 2.149 | 2.144 | 2.647 |  | us | transistors, core extracted | met |
| I/Q wake-up at the fast corner with the supply at 1.08 V | at most 5 |  |  |  | 1.917 (fast vdd=1.08) | us | transistors, core extracted | met |
| I/Q: the farther output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.001085 | 0.03567 | 0.007927 |  | % | transistors, core extracted | met |
| I/Q: sink gate line VBN, which drives both cores, against its final value at READY's rise | at most 5 | 0.7932 | 0.3378 | 0.6315 |  | mV | transistors, core extracted | met |
| I/Q power-down supply current of the pair | at most 200 |  |  | 118.6 |  | nA | transistors, core extracted | met |
| I/Q active supply current of the pair | at most 400 | 348.5 |  |  |  | uA | transistors, core extracted | met |
<!-- end results -->

The drawn core's own configuration gives the rows below, on its extracted
netlist and its GDS.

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

## 6. Transfer and linearity

The transfer curves at the three corners are shown below, with x at full
scale and y swept over ±150 mV. The second plot gives each curve's distance
from its best-fit line in percent of that corner's full scale. Both come from
the linearity bench with the extracted core (make plots on commit 5ae3bb7).

![Transfer curves at the three corners](transfer.png)

![Linearity error at the three corners](linearity_error.png)

## 7. Inputs

Each input pin sees its 1 kΩ source and its capacitance to AC ground, which
delays x and y against each other. The main function reads this lag through
the cos 60° factor, at about 1.7% per degree. The figures below come from the
xinput bench (`signoff sim signoff/conquad.toml xinput --corner C`, on the
commit b5f5e3e).

| Corner | x pin capacitance | x lag at 50 kHz | y pin capacitance | y lag at 50 kHz |
|---|---|---|---|---|
| typ | 14.5 pF | 0.260° | 4.89 pF | 0.088° |
| slow | 14.3 pF | 0.258° | 4.96 pF | 0.089° |
| fast | 14.7 pF | 0.264° | 4.89 pF | 0.088° |

The x capacitance includes the triode gates of the source-line preset's
replica, about 13% of it.

## 8. Supply current

The active supply current is 183.4 µA at typical in the CI run, against the
limit of 400 µA. In power-down (PD high, CLK running) the macro draws 77.8 nA
at 1.32 V, 85 °C and the fast process in the CI run, against the limit of
200 nA. The power-down figure is read from a transient with the sequencer as
kit cells on its switched rail, because a co-simulated sequencer draws no
supply current. The source-line preset's replica and its 10 µA reference IPS
draw only while PRECH is high, and each OTA output sink carries 32 µA. The
I/Q macro's current is tabulated line by line in section 13.

## 9. Wake-up

After PD falls, the rail-good detector releases the sequencer's clear within
0.12 µs to 0.24 µs, and the sequencer counts CLK's falling edges. Two edges
later EN rises: the bias and the OTA start with the outputs shorted and the
summing nodes precharged, and the sink line VBN is boosted from EN to READY.
Twelve edges after EN, SHORT and PRECH fall and the output settles, and 21
edges later READY rises. The table below gives the events of the wake-up bench
(x and y at +150 mV DC, CI run of section 5) in µs after PD falls.

| Event | typ | slow | fast |
|---|---|---|---|
| SHORT and PRECH fall | 1.50 | 1.61 | 1.50 |
| output within 1% of its final value | 1.89 | 2.02 | 2.16 |
| READY rises | 3.60 | 3.70 | 3.60 |

At READY the output lies within 0.12% of its final value and VBN within
0.44 mV of its final value at the typ, slow and fast corners. The wake-up at
the fast process, 85 °C and 1.08 V takes 1.92 µs in the same run. At the slow
process with 1.08 V and 85 °C, READY rises before the output is within 1% of
its final value, because the source-line preset is still ringing when PRECH
falls. The output then settles within the 5 µs wake-up limit. The plot below
shows the typical run of make plots on commit 5ae3bb7.

![Wake-up at typical](wakeup.png)

On a 100 µs VDD ramp with PD low, READY rose with VDD at 0.74 V and the output
98.8% off its final value (the ramp record of CONQUAD corner crossings). PD
must therefore be held high until VDD is in range.

## 10. Noise

The integrated differential output noise from 100 Hz to 10 kHz, with x at full
scale and y zero, is 99.8 µV rms at typical and 113 µV rms at slow in the CI
run. It is an estimate from .noise in the ready state, since ngspice has no
periodic noise analysis. The output noise density at typical, from make plots
on commit 5ae3bb7, is shown below.

![Output noise density at typical](noise.png)

## 11. Offset and mismatch

All offsets are untrimmed. The figures below come from fixed-seed mismatch
runs of 40 samples at the slow corner.

| Figure | Value | Run |
|---|---|---|
| Output offset sigma at x = y = 0 | 5.2 mV | make trade, candidate M, schematic core |
| Samples with offset at most 20 mV and linearity at most 1.5% | 40 of 40 | yield row, CI run, extracted core |
| Worst reference feedthrough of 40 samples, each against its own full scale | 51.6 dB (sample 9) | feedthrough_mismatch row, CI run, extracted core |

The nominal macro cancels x exactly, so its feedthrough row reads only what
the extracted core's wiring leaves. Mismatch of the triode and follower
devices sets the feedthrough that bears on silicon.

## 12. Integration

The figures below state how far an integrator may move the macro's inputs,
load and supply from the conditions of section 4, and what the outputs do in
power-down. They come from `make integration` on commit 0e988e2, which runs
the benches with `signoff sim` under a configuration of its own and writes the
CONQUAD integrator records. Those records list every `signoff sim` command of
each table below, and the whole run took 8.5 minutes with two simulations at
a time. The core is its extracted layout in every run.

### 12.1 Input common-mode range

The table below gives the range of each input's common mode over which the
linearity error stays at most 1% and every saturation margin at least 30 mV,
with the other input at its nominal common mode and VDD at 1.08 V (integrator
records, section 2, `make integration` on commit 0e988e2). The common mode
was stepped by 25 mV, with x at full scale and y swept over ±150 mV.

| Input | Corner | Range | Full scale over the range | Next step below | Next step above |
|---|---|---|---|---|---|
| x | slow, 1.08 V | 0.800 V to 1.000 V | 402 mV to 531 mV | triode devices' margin 8.6 mV at 0.775 V | none, the positive pin reaches 1.075 V |
| x | fast, 1.08 V | 0.800 V to 1.000 V | 173 mV to 211 mV | triode devices' margin 20.1 mV at 0.775 V | none, the positive pin reaches 1.075 V |
| y | slow, 1.08 V | 0.580 V to 0.730 V | 430 mV to 535 mV | sinks' margin 26.2 mV at 0.555 V | triode devices' margin 12.2 mV at 0.755 V |
| y | fast, 1.08 V | 0.505 V to 0.705 V | 164 mV to 207 mV | sinks' margin 16.8 mV at 0.480 V | followers' margin 17.6 mV at 0.730 V |

At both corners x may sit from 0.800 V to 1.000 V and y from 0.580 V to
0.705 V. The nominal y common mode of 0.68 V lies one step below the upper
edge at the fast corner, where the followers keep 40.2 mV of margin at
0.705 V. The full scale moves with either common mode, as the fifth column
shows.

### 12.2 Output load

The table below gives, at each corner, the largest load on each output that
keeps the output common-mode loop's phase margin at 45° or more, with the
margins of the other two loops at that load (integrator records, section 3,
`make integration` on commit 0e988e2). A grid of loads from 0.5 pF to 30 pF
and five bisections of the stability bench found each limit.

| Corner | Margins at 2 pF, CM out and differential | Largest load | CM out margin | Differential margin | Summing-node CM margin |
|---|---|---|---|---|---|
| typ | 62.9° and 84.7° | 7.25 pF | 45.1° | 61.9° | 70.3° |
| slow | 70.7° and 95.2° | 11.56 pF | 45.1° | 59.1° | 68.8° |
| fast | 55.0° and 76.0° | 4.38 pF | 45.0° | 64.2° | 70.9° |

The fast corner sets the limit, so each output may carry at most 4.3 pF to
ground, its wiring and the next stage's input included. The summing-node loop
does not see the load.

### 12.3 Supply and common-mode rejection

Each figure below is the differential gain from y, with x at full scale,
over the differential output per volt of ripple on VDD, on both y pins or on
both x pins, at typical with y at zero (integrator records, section 4,
`make integration` on commit 0e988e2).

| Ripple on | 1 kHz, nominal | 1 kHz, worst of 10 samples | 100 kHz, nominal | 100 kHz, worst of 10 samples |
|---|---|---|---|---|
| VDD (PSRR) | 133.4 dB | 62.4 dB | 92.6 dB | 63.9 dB |
| y common mode (CMRR) | 106.9 dB | 37.3 dB | 66.5 dB | 37.4 dB |
| x common mode (CMRR) | 119.1 dB | 44.4 dB | 79.3 dB | 44.3 dB |

The nominal netlist is symmetric, so its figures read only what the extracted
core's wiring leaves. The 10 fixed-seed mismatch samples give the figures to
design with. With the gain of 2.02 V/V from y at typical, 37.3 dB means
27 mV of differential output per volt of common-mode ripple on y.

### 12.4 Full scale against temperature

The table below gives the best-fit full scale of the linearity bench, the
output at x = y = +150 mV, at the typical process and 1.2 V over temperature
(integrator records, section 5, `make integration` on commit 0e988e2).

| Temperature | Full scale | Against 27 °C | Linearity |
|---|---|---|---|
| -40 °C | 472.8 mV | +55.4% | 0.074% |
| 0 °C | 361.4 mV | +18.8% | 0.091% |
| 27 °C | 304.2 mV | 0 | 0.092% |
| 55 °C | 256.4 mV | -15.7% | 0.090% |
| 85 °C | 215.6 mV | -29.1% | 0.086% |

The full scale at 85 °C is 46% of that at -40 °C. The macro has no gain trim,
so a system that needs an absolute gain calibrates it over temperature, or
takes ratios of outputs measured at one temperature.

### 12.5 Offset at each corner

The table below gives the untrimmed output offset at x = y = 0 of the nominal
netlist and of 40 fixed-seed mismatch samples at each corner (integrator
records, section 6, `make integration` on commit 0e988e2). Sigma is the
sample standard deviation, and the worst sample is the one of largest
magnitude.

| Corner | Nominal | Mean of 40 | Sigma | Worst |
|---|---|---|---|---|
| typ | -0.77 nV | -0.14 mV | 4.55 mV | +11.61 mV |
| slow | -0.70 nV | -0.25 mV | 5.88 mV | +14.72 mV |
| fast | +0.007 nV | -0.09 mV | 3.73 mV | +9.70 mV |

Against each corner's full scale in section 4, sigma is 1.5% at typical,
1.2% at slow and 1.8% at fast. The slow corner's sigma here is on the
extracted core, while section 11 gives 5.2 mV on the schematic core.

### 12.6 Output state in power-down

The table below gives the levels in power-down at the fast corner, with PD
high, the 2 pF loads, CLK stopped after 50 cycles and x and y at +150 mV
(integrator records, section 7, `make integration` on commit 0e988e2). A
100 nA test current stepped into each output in turn gives its resistance to
its resting level.

| Node | Level | Resistance to the level |
|---|---|---|
| OUTP | 2.22 mV | 77.6 kΩ |
| OUTN | 2.22 mV | 78.8 kΩ |
| SP, SN (summing nodes) | 5.29 mV | |
| VDDO (the OTA's headed rail) | 0.09 mV | |

In power-down the OTA's header is off and a pull-down holds its rail VDDO
at 0.09 mV, so no
device drives OUTP or OUTN. Each output's DC paths lead through the OTA's
off output devices, through its feedback resistor to its summing node and
through the sense resistors to the other output. Both outputs rest about
2 mV above VSS with about 78 kΩ to that level. A
following stage therefore sees both outputs near VSS in power-down, not at
0.5·VDD. Only the fast corner was run.

## 13. I/Q macro

conquad_iq holds two channels of the macro on one pair of y pins, with one
bias block, one interface block and one sequencer. The chip drives the
in-phase channel's x with its excitation and the quadrature channel's x with
the same sine shifted by 90°. With y = B·cos(ωt − φ) and both references of
amplitude A, the in-phase output averages to ½·k·A·B·cos φ and the quadrature
output to ½·k·A·B·sin φ, so one pair of averages gives the magnitude and phase
of the sensor's response. Each channel is the core, the source block and the
OTA of conquad as they are, with its own IOTA, ICM and IPS mirror outputs
(conquad_bias_out), so that no current-setting diode shares its gate line
with the other channel. VBN, VSREF and VOCM are gate lines and are shared.

### 13.1 Pins

The I/Q macro's pins are listed below. Each analog input is driven through
1 kΩ and each output carries 2 pF, as for conquad.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | as conquad |
| XIP, XIN | input | in-phase reference, as conquad's x |
| XQP, XQN | input | quadrature reference, as conquad's x |
| YP, YN | input | signal y, shared by both channels, as conquad's y |
| OUTIP, OUTIN | output | in-phase product, as conquad's output |
| OUTQP, OUTQN | output | quadrature product, as conquad's output |
| IBIAS | input | one 10 µA reference for both channels |
| PD, CLK, READY | as conquad | one sequencer, whose READY finds both outputs within 1% at the typ, slow and fast corners |

Each y pin drives eight followers, twice the gate of conquad's.

### 13.2 Rows

The I/Q rows of the sign-off are listed below at every corner, from the CI run
named in the README, with both cores extracted. The main function feeds
x_I = 150 mV cos ωt, x_Q = 150 mV sin ωt and y = 150 mV cos(ωt − 60°) at
50 kHz, and holds each output's average against its share (½·cos 60° and
½·sin 60°) of its own channel's DC product. The phase is atan2(Q, I) less 60°,
with I and Q each half the difference of the averages with y and with y
inverted in the same transient, so that the untrimmed offsets and y
feedthrough drop out. The gain match compares the two channels' slopes from a
y sweep at x full scale.

<!-- results conquad full iq_ -->
| Row | Limit | typ | slow | fast | Other runs | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| I/Q main function: each output's average against its share of its own channel's DC product, the worse channel | at most 5 | 0.9051 | 0.7454 | 1.034 |  | % | transistors, core extracted | met |
| I/Q phase: atan2(Q, I) less 60 degrees, offset-free | at least -0.5, at most 0.5 | -0.328 | -0.2535 | -0.405 |  | deg | transistors, core extracted | met |
| I/Q gain match: the two channels' slopes from a y sweep at x full scale, each of 40 mismatch samples | at most 1 |  |  |  | worst of 40: 0.8228 (slow sample 33) | % | transistors, core extracted | met |
| I/Q wake-up: PD falling to both outputs within 1% of final, x and y at full-scale DC | at most 5 | 2.149 | 2.144 | 2.647 |  | us | transistors, core extracted | met |
| I/Q wake-up at the fast corner with the supply at 1.08 V | at most 5 |  |  |  | 1.917 (fast vdd=1.08) | us | transistors, core extracted | met |
| I/Q: the farther output's distance from its final value at READY's rise, in percent of final | at most 1 | 0.001085 | 0.03567 | 0.007927 |  | % | transistors, core extracted | met |
| I/Q: sink gate line VBN, which drives both cores, against its final value at READY's rise | at most 5 | 0.7932 | 0.3378 | 0.6315 |  | mV | transistors, core extracted | met |
| I/Q power-down supply current of the pair | at most 200 |  |  | 118.6 |  | nA | transistors, core extracted | met |
| I/Q active supply current of the pair | at most 400 | 348.5 |  |  |  | uA | transistors, core extracted | met |
<!-- end results -->

The phase error is a lag common to both channels, since its spread over
40 mismatch samples is under 0.02° (section 13.4). It is largest at fast,
where it stays 0.1° inside the row. At 50 kHz the main function's error on
the in-phase output is about tan 60° times this lag in radians.

### 13.3 Supply current

The pair's supply current at typical, from an operating point of the analog
top held ready with x and y at +150 mV (`signoff sim signoff/conquad.toml
iq_current --corner typ` on commit 5ae3bb7), is listed line by
line below. Each line is the drain current of the device that feeds it from
VDD, and the cores draw through the PMOS sources.

| Line | In-phase channel | Quadrature channel | Shared | Note |
|---|---|---|---|---|
| core, through the PMOS sources | 55.39 µA | 55.39 µA | | |
| summing-node loop mirrors | 6.40 µA | 6.40 µA | | |
| source-line preset replica | 0.0001 µA | 0.0001 µA | | cut after PRECH |
| OTA | 91.16 µA | 91.16 µA | | output stages 70.35, first stage 13.91, CMFB 6.90 µA each |
| bias mirror behind its header | | | 35.80 µA | each channel's IOTA and ICM 12.21 µA, IPS cut after PRECH |
| reference divider | | | 5.03 µA | |
| sum of the lines | | | 346.74 µA | 346.79 µA from VDD |

The sequenced pair draws 348.5 µA in the iq_active row, against 400 µA. Of
the 416 µA that two channels of the earlier blocks would have drawn, the cut
of the source-line preset's replica and IPS after PRECH saves about 34 µA and
the OTA's output sinks at 32 µA in place of 40 µA a further 32 µA.

### 13.4 Records

Two records run outside CI with `make iq-records`, on the analog top held
ready by tie cells with no clock, and CONQUAD I/Q records (doc/iq-records.md,
`make iq-records` on commit f0ddae7) quote them. The held-ready deck gives
-0.253° of phase error at slow on the nominal netlist, and the sequenced
macro's iq_function bench -0.254°. Over 40 fixed-seed mismatch samples at
slow the phase error's mean is -0.256° and its sigma 0.017°, the worst sample
reads -0.296°, and all 40 lie within ±0.5°. The phase error is therefore a
lag shared by the two channels, not a mismatch effect.

The quadrature reference reaches the in-phase output far below its full
scale, since the nominal circuit cancels it to first order. With x_Q a
full-scale 100 kHz sine and x_I and y at +150 mV, the 100 kHz tone at the
in-phase output is given below against the in-phase full scale.

| Corner | Nominal | Worst of 10 samples | Median of 10 samples |
|---|---|---|---|
| typ | 141.5 dB | 126.9 dB | 133.6 dB |
| slow | 143.1 dB | 126.0 dB | 133.7 dB |

### 13.5 Area

The I/Q macro is estimated at about 0.173 mm², against 0.091 mm² for conquad
(section 16). The two cores are the same drawn cell, to be placed mirrored
side by side with the y lines symmetric to both.

## 14. Real-number model

model/conquad.sv is a SystemVerilog real-number model of the macro, pin for
pin. Its output difference is

    vout = K·x·y·(1 + C3·y²) + OFFSET + FEEDTHROUGH·x

through a second-order response of natural frequency FN_MHZ and damping
ZETA. OFFSET and FEEDTHROUGH are parameters of each instance, with the
package's nominal values as defaults, so that two channels can carry
different mismatch draws. The outputs sit at VOCM·VDD while EN is low or
SHORT and PRECH are high. The sequencer inside the model is rtl/conquad_seq.sv
itself, behind the same clock gate as conquad_iso. Its clear is released
CLEAR_DELAY_NS after PD is low with the supply above RAIL_DETECT_V, as the
rail-good detector does. SHORT and PRECH must stay high for BIAS_SETTLE_NS
after EN rises. After an earlier release both outputs are NaN until EN falls,
because the model does not follow the recovery from presets cut on an
unsettled bias.

The parameters come from block simulations at each corner
(model/characterise.py). The core schematic alone, with its summing nodes
held at 2/3 VDD, gives K and C3 from a y sweep at full-scale x, and the offset
and feedthrough from that sweep's constant term and from an x sweep at y = 0.
The feedback network alone gives Rf and Cf, and the OTA alone its open-loop
gain A. Then

    K = g1 / X · Rf · A / (1 + A)
    OFFSET = (c0 − gx · X) · Rf · A / (1 + A)
    FEEDTHROUGH = gx · Rf · A / (1 + A)

with g1 and c0 the y sweep's linear and constant terms, gx the x sweep's slope
and X the full scale of 150 mV. The OTA closed through its feedback network
with the core on its summing nodes gives the response, and FN_MHZ and ZETA
are those of the second order with that run's -3 dB frequency and its phase
there. conquad_bias and conquad_bias_out in the analog top, from power-down
with SHORT and PRECH high, give BIAS_SETTLE_NS as the latest 1% settling of
IOTA, ICM, IPS, VSREF and VOCM after EN. The sink line VBN is left out, since
the boost holds it until READY and the core's gain moves 0.4% with the sinks
40% short. conquad_iso gives RAIL_DETECT_V from a supply sweep with PD low,
and CLEAR_DELAY_NS from a PD fall with the kit-cell sequencer on its rail.

The nominal offset and feedthrough lie at the solver's floor, as the
schematic cancels both. Their spreads, OFFSET_SIGMA = 5.9 mV and
FEEDTHROUGH_SIGMA = 0.0043 V/V, come from the 40 mismatch samples of the
yield and feedthrough_mismatch benches at slow (`make model-spreads` on
commit 974ad55, model/spreads.toml), and are written into every corner's
package.

The model bench then runs the model in Icarus and the analog top with the
extracted core at x full scale. It compares the DC conversion gains at
y = ±75 mV (row model, 3%) and the -3 dB frequencies from y (row
model_bandwidth, 10%), the model's being measured on the model itself. The
table below gives the parameters and the agreement at each corner from the CI
run.

<!-- results conquad model -->
| Parameter or figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| core gain, I(SP) - I(SN) over x*y | 63.65 | 96.16 | 46.7 | uA/V^2 |
| cubic term C3 | 0.1095 | 0.04272 | 0.1346 | 1/V^2 |
| feedback resistor Rf | 212.4 | 231.4 | 193.3 | kohm |
| feedback capacitor Cf | 0.3823 | 0.422 | 0.3425 | pF |
| OTA open-loop gain | 57.33 | 58.29 | 56.42 | dB |
| OTA unity-gain frequency | 18.51 | 27.06 | 14.19 | MHz |
| response natural frequency FN_MHZ | 2.671 | 2.564 | 2.882 | MHz |
| response damping ZETA | 0.8751 | 0.9937 | 0.7046 |  |
| nominal offset OFFSET | 9.797e-05 | 5.264e-05 | 8.116e-05 | mV |
| nominal x feedthrough FEEDTHROUGH | -8.238e-08 | 9.075e-09 | -4.989e-09 | mV/V |
| bias settling BIAS_SETTLE_NS | 796.9 | 251.6 | 286.8 | ns |
| sink line VBN settling, 1% | 2816 | 2501 | 3101 | ns |
| rail-good trip RAIL_DETECT_V | 0.6816 | 0.7574 | 0.5336 | V |
| clear delay CLEAR_DELAY_NS | 167.3 | 242 | 123.9 | ns |
| model DC conversion gain K(1 + C3 y^2) | 13.51 | 22.23 | 9.021 | 1/V |
| transistors' DC conversion gain | 13.51 | 22.21 | 9.017 | 1/V |
| difference, percent of the transistors' | 0.01619 | 0.06318 | 0.044 | % |
| model -3 dB frequency from y | 2.065 | 1.666 | 2.889 | MHz |
| transistors' -3 dB frequency from y | 2.075 | 1.66 | 2.869 | MHz |
| difference, percent of the transistors' | 0.502 | 0.3875 | 0.7022 | % |
<!-- end results -->

Because the model is characterised on the core's schematic while the
transistors use the drawn core, the row also holds the drawn core to its
schematic within 3%.

model/conquad_params.sv holds the typical corner's parameters and is
regenerated with `make model-params`, after `make model-spreads` where the
mismatch spreads change. Records too long for CI run on the model with
`make model-records`, and doc/model-records.md quotes them.

## 15. Sequencer

The sequencer is one SystemVerilog module with an asynchronous clear on PD, a
two-flop synchroniser, and outputs EN, SHORT, PRECH and READY straight from
flops. Its counts are SYNC_CYCLES = 2, BIAS_CYCLES = 12 and SETTLE_CYCLES =
21. It runs inside ngspice through d_cosim in every macro bench, and as kit
cells in the power-down and rail-up benches.

Its self-checking bench (tb/conquad_seq_tb.sv) runs around the model in
Icarus. It checks the order and cycle counts of the outputs against the
sequence's own edges, typed into the bench: EN at the 2nd, the release of
SHORT and PRECH at the 14th and READY at the 35th clock fall after the
clear's release. It also checks PD raised in every phase, CLK stopped and
restarted, and READY only with the model's output within 1% of final. The
model's bias settling time makes a release before the bias has settled fail
as well. The reset test counts unknown outputs after the
clear on the RTL and on the kit-cell netlist. The kit's stock OpenROAD flow
routes the sequencer at the kit's slow (1.08 V, 125 °C) and fast (1.32 V,
-40 °C) Liberty corners with a 5% derate. The kit has no cell Liberty at the
macro's own corners. The rows logic_bench, logic_reset, flow_violations,
flow_setup and flow_hold in section 5 give the results.

## 16. Layout and area

The drawn core is placed by a Magic script from the kit's device generators
(layout/conquad_core.tcl) and passes the kit's DRC and LVS. Sinks and
followers are interdigitated so that every matched pair shares a centroid,
each column ends in a dummy, and a substrate ring surrounds every unit. The
triode quad is one column, MT1 MT4 MT2 MT3 MT3 MT2 MT4 MT1. With two units a
device, the followers' and triode devices' second moments are not equal, so
only a linear gradient cancels there. The project's own rule script
(layout/rules.py) measures LU.b and the wide-metal spacing rules on the GDS,
since the kit's deck misses a long device with one distant tap. The D trunks
in the channel run in the order D1 D4 D3 D2, which makes the two pairs that
would pass y across the summing nodes equal neighbours, and the extracted core
alone passes y to its output at least 81 dB below full scale at 100 kHz (row
core_yfeed). VSS leaves the core on a Metal1 and Metal2 rail along its bottom
edge, fed by Metal1 bars outside the triode and sink columns' source edges.
The plot below names each unit and the column ends' dummies, with a 20 µm
scale bar (`make layout-png`).

![Drawn core](conquad_core_layout.png)

The drawn core measures 23,348 µm² (about 114 µm by 205 µm,
conquad_core.area_um2 of the CI run) for 15,300 µm² of gate area. The other
blocks are not drawn. The estimate below (`python3 doc/area.py --core 23348`)
scales each block's gate area by the core's ratio of drawn area to gate area
(1.53), takes twice the body area for the resistors (heads and spacing) and
1.3 times the plate area for the capacitors, and adds 1,500 µm² for the
sequencer's 45 kit cells and 20% for wiring between blocks. The I/Q macro
counts two cores, source blocks, OTAs and bias output sets, and one bias
block, interface block and sequencer.

| Block | MOS gate area | rppd body | cap_cmim plates | Estimated area |
|---|---|---|---|---|
| conquad_core | 15,300 µm² |  |  | 23,348 µm² (drawn) |
| conquad_cmsrc | 11,150 µm² | 240 µm² | 1,332 µm² | 19,227 µm² |
| conquad_ota | 2,046 µm² | 2,348 µm² | 2,260 µm² | 10,757 µm² |
| conquad_bias | 2,337 µm² | 920 µm² |  | 5,407 µm² |
| conquad_bias_out | 9,844 µm² |  |  | 15,022 µm² |
| conquad_iso | 244 µm² |  | 196 µm² | 627 µm² |
| conquad, with the sequencer and 20% wiring | | | | about 91,065 µm² (0.091 mm²) |
| conquad_iq, with the sequencer and 20% wiring | | | | about 173,091 µm² (0.173 mm²) |

## 17. Verification

The sign-off command `signoff` runs every row above at each corner, with
40-sample mismatch runs where matching matters, and requires DRC, LVS and
extraction of the drawn core. Five planted faults, each a patch applied to a
copy of the project, show that the sign-off sees a slip of each kind. One of
them is planted in both configurations.

| Fault | Where | Caught by |
|---|---|---|
| a triode gate on the other x phase | spice/conquad_core.spice | LVS of the drawn core, as only the schematic is patched, and the model row, as the model's gain moves past 3% |
| an exchanged CMFB error pair | spice/conquad_ota.spice | the full-scale row, as the output common mode latches |
| a release before the bias count | rtl/conquad_seq.sv | the sequencer bench |
| bias and settle counts cut to 1 and 6 cycles | rtl/conquad_seq.sv | the sequencer bench, by its typed-in edges and the model's bias settling time |
| a dummy gate left unconnected | layout/conquad_core.tcl | LVS of the drawn core |

Open items are listed in signoff/pending, which CI prints.
