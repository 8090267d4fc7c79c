<!-- ========================================================================== -->
<!-- model-records.md : long records on the real-number model                   -->
<!-- ========================================================================== -->

# CONQUAD model records

## 1. Runs

The records below are too long for CI and run on the real-number model
(model/conquad.sv) with the typical corner's parameters of
model/conquad_params.sv. They were made by `make model-records`
(model/records.py, model/model_tb.sv) on commit 3a07752, which writes them
to build/model/records.md. In the model bench on the same commit
(`signoff sim signoff/conquad.toml model --corner typ`), the model's DC gain
agreed with the transistors within 0.011% and its -3 dB frequency within
1.2% at typical.

The model holds the product, its cubic term in y, a nominal offset and x
feedthrough, and a second-order output response. It has no lag between the x
and y inputs, and its nominal offset (0.1 µV) and feedthrough (8e-11 V/V) lie
at the solver's floor of the core's block run, so its main function is exact
at every phase and frequency up to the cubic term. The transistor figures of
the same functions are in the datasheet.

## 2. Records

The linearity over 301 points of y within +/-150 mV, with x at full scale, is given below.

| Figure | Value |
|---|---|
| worst deviation from the best-fit line | 0.0974 % |
| full scale of the best-fit line | 304.19 mV |
| output at x = y = +150 mV | 304.49 mV |

The output spectrum over 200 periods of two 150 mV sines at 50 kHz, 60 degrees apart, is given below.

| Component | Amplitude |
|---|---|
| DC | 76.075 mV |
| 50 kHz | 1.287e-08 mV |
| 100 kHz | 152 mV |
| 150 kHz | 1.532e-09 mV |
| 200 kHz | 0.09324 mV |
| 300 kHz | 1.074e-09 mV |

The main function at other phases and frequencies is given below, as the DC average's distance from half the DC product (304.49 mV) times cos(phase), in percent of half the DC product.

| Frequency | 0 deg | 30 deg | 60 deg | 90 deg | 120 deg | 150 deg | 180 deg |
|---|---|---|---|---|---|---|---|
| 10 kHz | 0.061 % | 0.053 % | 0.031 % | 0.000 % | 0.031 % | 0.053 % | 0.062 % |
| 50 kHz | 0.061 % | 0.053 % | 0.031 % | 0.000 % | 0.031 % | 0.053 % | 0.062 % |
| 100 kHz | 0.061 % | 0.053 % | 0.031 % | 0.000 % | 0.031 % | 0.053 % | 0.062 % |
| 200 kHz | 0.061 % | 0.053 % | 0.031 % | 0.000 % | 0.031 % | 0.053 % | 0.062 % |
