<!-- ============================================================================== -->
<!-- trade-study.md : core sizes and levels, noise against linearity -->
<!-- ============================================================================== -->

# CONQUAD core trade study

## 1. Choice

The core runs its sinks at 1.25 uA under triode devices of 10u/54u, so the follower-to-core current ratio r is about 0.1 at typical and 0.07 to 0.14 over the corners. The triode devices carry 9 to 19 uA each at full-scale x and y (operating points of a scratch deck of the analog top, which is not kept in the project). The x and y common modes are 0.85 V and 0.68 V, a gap of 0.17 V, and the summing nodes sit at 2/3 of VDD. The followers stay 60u/18u and the PMOS sources 160u/20u. This is candidate M below, which is candidate I with its triode length trimmed from 50 um to 54 um so that the full scale at typical is 300 mV.

## 2. Method

`make trade` (benches/trade.py) copies spice/ and benches/ into build/trade/NAME/ for each candidate, sets the keys of table 1 in those copies, and runs the product benches on them with `signoff sim`. Linearity and the saturation margins come from the linearity bench at typical, slow, fast and fast with VDD at 1.08 V. Noise comes from the noise bench at typical and slow. The offset sigma and the yield come from 40 mismatch samples of the yield bench at slow, and the worst feedthrough from 40 samples of the feedthrough_mismatch bench at slow. The x pin capacitance, its lag at 50 kHz through 1 kohm and the supply current at typical come from the xinput bench. Every candidate is simulated with the schematic core and the other blocks as built. The summary of each run is written to build/trade/trade.md, and every figure to build/trade/trade.csv.

The candidates are listed below. Each changes the first cut's values by the keys given.

| Candidate | Change from the first cut |
|---|---|
| A | none (triode 14u/70u, sinks 80u/20u at 2.5 uA, x and y common modes 0.93 V and 0.73 V, VS at 0.6 VDD) |
| B | VS at 2/3 VDD |
| C | B, y common mode 0.68 V |
| D | C, triode 7u/35u |
| E | C, triode 10u/50u |
| F | E, x common mode 0.85 V |
| G | E, sinks at 5 uA |
| H | E, sources 160u/40u |
| I | F, sinks 40u/40u at 1.25 uA |
| J | F, sinks 40u/40u at 2.5 uA |
| K | I with the first cut's triode 14u/70u |
| L | I, x common mode 0.80 V |
| M | I, triode 10u/54u (built) |

## 3. Results

The table below is build/trade/trade.md of `make trade` run on commit d3585bc. The least core margin is taken over the followers, sinks, triode devices and PMOS sources at both ends of the y sweep, at the four corners. The summing-node loop's pair and the OTA's pair are left out because they belong to other blocks. Every candidate there carries the built preset, bias and OTA.

| Candidate | Linearity slow (%) | Linearity fast 1.08 V (%) | Least core margin (mV) | Follower margin fast 1.08 V (mV) | Noise typ (uV) | Noise slow (uV) | Offset sigma slow (mV) | Yield slow (of 40) | Worst feedthrough slow (dB) | x pin C (pF) | x lag at 50 kHz (deg) | Supply typ (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 0.024 | 0.590 | -50 | -50 | 117 | 134 | 6.41 | 40 | 50.6 | 25.2 | 0.45 | 239 |
| B | 0.028 | 0.033 | 18 | 18 | 118 | 134 | 6.45 | 39 | 50.6 | 25.1 | 0.45 | 239 |
| C | 0.017 | 0.010 | 64 | 64 | 114 | 129 | 6.14 | 40 | 50.8 | 25.5 | 0.46 | 234 |
| D | 0.012 | 0.025 | 64 | 64 | 115 | 129 | 7.61 | 39 | 48.9 | 7.6 | 0.14 | 232 |
| E | 0.015 | 0.018 | 64 | 64 | 114 | 129 | 6.66 | 39 | 50.0 | 13.8 | 0.25 | 233 |
| F | 0.020 | 0.080 | 62 | 62 | 109 | 123 | 6.43 | 40 | 49.9 | 13.4 | 0.24 | 225 |
| G | 0.022 | 0.004 | 63 | 64 | 123 | 138 | 7.85 | 39 | 50.0 | 13.8 | 0.25 | 243 |
| H | 0.016 | 0.092 | -8 | -8 | 94 | 105 | 6.43 | 40 | 50.0 | 13.8 | 0.25 | 233 |
| I | 0.030 | 0.097 | 61 | 61 | 103 | 117 | 5.54 | 40 | 50.0 | 13.4 | 0.24 | 220 |
| J | 0.021 | 0.084 | 62 | 62 | 107 | 121 | 5.86 | 40 | 50.0 | 13.4 | 0.24 | 226 |
| K | 0.020 | 0.088 | 61 | 61 | 103 | 117 | 4.93 | 40 | 50.9 | 24.8 | 0.45 | 221 |
| L | 0.058 | 0.047 | 34 | 59 | 99 | 112 | 5.39 | 40 | 50.0 | 12.9 | 0.23 | 215 |
| M | 0.034 | 0.103 | 61 | 61 | 100 | 113 | 5.23 | 40 | 50.1 | 14.3 | 0.26 | 217 |

## 4. Reasons

Linearity is far inside the 1% limit wherever every core device keeps its margin (0.10% or less), so r is not needed for linearity and the choice turns on noise, offset and headroom.

- VS at 0.6 VDD leaves the followers 50 mV inside triode at fast with 1.08 V (A), which costs 0.59% of linearity there. VS at 2/3 VDD alone leaves them 18 mV (B). Lowering the y common mode by 50 mV (C) gives 64 mV and lowers the core current.
- A smaller triode device cuts the x pin capacitance and the 50 kHz lag, which enters the function row through the cos 60 degree factor as about 1.7% per degree. A quarter of the area (D) costs 1.5 mV of offset sigma and 1.9 dB of worst feedthrough against C, and half the area (E) costs 0.5 mV and 0.8 dB. Half the area was taken.
- A lower x common mode (F, L) lowers the triode current and with it the sources' current and noise. At 0.80 V (L) the triode devices keep only 34 mV below saturation at slow, so 0.85 V was taken.
- More sink current (G) raises noise and offset, because the sinks' transconductance feeds the summing nodes. Sinks of the same area at half the current and a quarter of the W/L (I) lower noise by 5% and offset sigma by 0.9 mV against F, and bring the sink master out of deep weak inversion.
- Doubling the sources' length (H) lowers noise by 18%, but their Vdsat leaves them without drain headroom at fast with 1.08 V and starves the followers. The sources stay 160u/20u.
- The first cut's triode area (K) gives the lowest offset sigma, 4.9 mV, but twice the x pin capacitance. M keeps a sigma of 5.2 mV, 3.8 sigma inside the 20 mV offset limit.

The choice was made on a first run of candidates A to L, before the bias, the summing-node loop and the OTA were repaired, and the run above repeats it on the repaired blocks with the same order between candidates. M's x pin capacitance includes the preset replica's triode gates, about 13% of it.
