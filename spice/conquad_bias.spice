* ==============================================================================
* conquad_bias.spice : reference mirror, sink master, divider and enables
* ==============================================================================

* Each channel takes its IOTA, ICM and IPS outputs and its share of the sink
* line preset from a conquad_bias_out of its own on VBP and VDDB, so that a
* macro of one or two channels uses this cell unchanged.

.subckt conquad_bias VDD VSS IBIAS VBN VSREF VOCM VBP VDDB EN ENB

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------
* The series switches open the IBIAS path in power-down, so no current is drawn
* from the pin. They are stacked because one off NMOS leaks tens of nA at fast.
XMSW1 IBIAS EN   IBS  VSS  sg13_lv_nmos w=4u    l=1u    ng=1      $ series switch
XMSW2 IBS   EN   IB0  VSS  sg13_lv_nmos w=4u    l=1u    ng=1      $ series switch

* Self-cascode NMOS mirror. The upper halves take the drain swing of VBP, so
* XM0A and XM1A sit at one drain voltage and copy 10 uA at every corner.
XM0B  IB0   IB0  IBM  VSS  sg13_lv_nmos w=40u   l=4u    ng=8      $ upper half, W/L 10x lower
XM0A  IBM   IB0  IBC  VSS  sg13_lv_nmos w=10u   l=10u   ng=2      $ 10 uA diode, long for matching
XMC0  IBC   EN   VSS  VSS  sg13_lv_nmos w=10u   l=0.5u  ng=2      $ source cut, matches XMC1
XM1B  VBP   IB0  VBM  VSS  sg13_lv_nmos w=40u   l=4u    ng=8      $ matches XM0B
XM1A  VBM   IB0  VBS  VSS  sg13_lv_nmos w=10u   l=10u   ng=2      $ 1:1 copy of XM0A
XMC1  VBS   EN   VSS  VSS  sg13_lv_nmos w=10u   l=0.5u  ng=2      $ source cut, 2 mV at 10 uA
XMOF0 IB0   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1      $ pull-down, small against gate leakage

* ------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------
* Every PMOS of the mirror, the channels' outputs included, sits in one well
* on VDDB behind one header, so the ratios hold and no output leaks in
* power-down. A unit is a 2.5u/4u finger.
XMHB  VDDB  ENB  VDD  VDD  sg13_lv_pmos w=40u   l=2u    ng=8      $ header, about 40 mV at 35 uA, slow
XMP0  VBP   VBP  VDDB VDDB sg13_lv_pmos w=20u   l=4u    ng=8      $ 10 uA diode, 8 units
XMOFP VBP   EN   VDDB VDDB sg13_lv_pmos w=0.5u  l=0.5u  ng=1      $ pull-up in power-down

* sink master feed
* XMPN is 4% long, because the core sinks sit 0.1 to 0.27 V higher than the
* master's drain and carry more than it.
XMPN  VBN   VBP  VDDB VDDB sg13_lv_pmos w=2.5u  l=4.15u ng=1      $ 1 unit less 4%, 1.25 uA in each sink

* ------------------------------------------------------------------------------
* Sink master
* ------------------------------------------------------------------------------
* exact copy of a core sink, so VBN sets 1.25 uA in each
XMSM  VBN   VBN  VSS  VSS  sg13_lv_nmos w=40u   l=40u   ng=4      $ one sink unit
XMOFN VBN   ENB  VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1      $ pull-down, small against gate leakage

* ------------------------------------------------------------------------------
* Reference divider
* ------------------------------------------------------------------------------
* 12 units of 20 kohm, VOCM at 6 and VSREF at 8, switched at both ends to keep the ratio
XMDT  DT  ENB VDD VDD sg13_lv_pmos w=20u l=1u ng=4               $ top switch, about 1 kohm
XMDN  DB  EN  VSS VSS sg13_lv_nmos w=8u l=1u ng=2                $ bottom switch, about 0.5 kohm
XR12  DT    R11   VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR11  R11   R10   VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR10  R10   R9    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR9   R9    VSREF VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR8   VSREF R7    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR7   R7    VOCM  VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR6   VOCM  R5    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR5   R5    R4    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR4   R4    R3    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR3   R3    R2    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR2   R2    R1    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit
XR1   R1    DB    VSS rppd w=1u l=76.7u  b=0  $ 20 kohm unit

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* VBN runs to the four sinks, the references to the OTA and the VS loop
CWVBN VBN   VSS 60f
CWVBP VBP   VSS 40f
CWVDB VDDB  VSS 20f
CWVS  VSREF VSS 30f
CWVO  VOCM  VSS 30f

.ends conquad_bias
