* ==============================================================================
* conquad_bias.spice : reference mirrors, dividers, line presets and enables
* ==============================================================================

.subckt conquad_bias VDD VSS IBIAS VBN VSREF VOCM IOTA ICM IPS EN ENB PRECH PRECHB

* reference input
* the series switches open the IBIAS path in power-down, so no current is drawn from the pin,
* stacked because one off NMOS leaks tens of nA at fast and 85 C
XMSW1 IBIAS EN  IBS VSS sg13_lv_nmos w=4u l=1u ng=1              $ series switch, stacked for leakage
XMSW2 IBS   EN  IB0 VSS sg13_lv_nmos w=4u l=1u ng=1              $ series switch, stacked for leakage
XM0   IB0   IB0 IBC VSS sg13_lv_nmos w=10u l=10u ng=2            $ 10 uA diode, long for matching
XMC0  IBC   EN  VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2           $ source cut, matches XMC1
XMOF0 IB0   ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1            $ pull-down in power-down

* PMOS line
* 10 uA master, L 4u for output resistance
* Cut XM1 at its source with the full supply on the gate. A series PMOS in the
* line sat at threshold at slow and -40 C and starved every mirror.
XM1   VBP IB0 VBS VSS sg13_lv_nmos w=10u l=10u ng=2              $ 1:1 copy of XM0
XMC1  VBS EN  VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2             $ source cut, 2 mV at 10 uA
XMP0  VBP VBP VDD VDD sg13_lv_pmos w=20u l=4u ng=4               $ 10 uA PMOS diode
XMOFP VBP EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1              $ pull-up in power-down

* bias outputs
* IOTA 10 uA, ICM 2 uA, IPS 10 uA, sink master 1.25 uA, all pushed into NMOS diodes
XMPO  IOTA VBP VDD VDD sg13_lv_pmos w=20u l=4u ng=4              $ 1:1, 10 uA
XMPC  ICM  VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=1               $ 1:5, 2 uA
XMPI  IPS  VBP VDD VDD sg13_lv_pmos w=20u l=4u ng=4              $ 1:1, 10 uA for the source line preset
XMPN  VBN  VBP VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1             $ 1:8, 1.25 uA

* sink master
* exact copy of a core sink, so VBN sets 1.25 uA in each
XMSM  VBN VBN VSS VSS sg13_lv_nmos w=40u l=40u ng=4              $ one sink unit
XMOFN VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1              $ pull-down in power-down

* sink line preset
* 5 uA into four sink units while PRECH is high, the sinks' own current density,
* so the line charges four times faster and lands where the master holds it
XMPB  BP   VBP    VDD VDD sg13_lv_pmos w=10u l=4u ng=2           $ 1:2, 5 uA boost
XMSB  BN   PRECHB BP  VDD sg13_lv_pmos w=4u l=0.5u ng=1          $ boost switch
XMDB  BN   BN     VSS VSS sg13_lv_nmos w=160u l=40u ng=16        $ four sink units
XMCB  VBN  PRECH  BN  VSS sg13_lv_nmos w=4u l=0.5u ng=1          $ line switch

* reference divider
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

* wire estimates
* VBN runs to the four sinks, the references to the OTA and the VS loop
CWVBN VBN VSS 60f
CWVBP VBP VSS 40f
CWVS  VSREF VSS 30f
CWVO  VOCM VSS 30f

.ends conquad_bias
