* ==============================================================================
* conquad_cmsrc.spice : PMOS sources and summing-node common-mode loop
* ==============================================================================
* The pair compares (SP+SN)/2 with VSREF and integrates its error on the
* source gate line.  A rise of the summing nodes raises it.  The loop's
* output VGO and the gate line VGP are joined in conquad_analog, so that a
* bench can break the loop there.  VBN and the inputs are not used yet; they
* are ports for a preset that replicates a core branch.

.subckt conquad_cmsrc VDD VSS SP SN VSREF VGO VGP ICM IPS VBN XP XN YP YN EN ENB PRECH PRECHB

* PMOS sources
* 3200 um2 each for offset, W/L 8 leaves 0.16 V above Vdsat at slow with 44 uA
XMP1 SP VGP VDD VDD sg13_lv_pmos w=160u l=20u ng=16              $ 3200 um2 for offset, 0.16 V over Vdsat at slow
XMP2 SN VGP VDD VDD sg13_lv_pmos w=160u l=20u ng=16              $ matches XMP1

* tail bias
* ICM is 2 uA from conquad_bias, mirrored 1:1 into each half tail, W/L 1 for headroom
XMNB  ICM ICM VSS VSS sg13_lv_nmos w=10u l=10u ng=1              $ 2 uA diode, W/L 1 for tail headroom
XMNT1 SA  ICM VSS VSS sg13_lv_nmos w=10u l=10u ng=1              $ half tail, 2 uA
XMNT2 SB  ICM VSS VSS sg13_lv_nmos w=10u l=10u ng=1              $ half tail, 2 uA

* sense pair
* SP and SN share one side, so only their mean moves the output
XMA1 NA SP    SA VSS sg13_lv_nmos w=4u l=2u ng=1                 $ weak inversion, 8 um2
XMA2 NA SN    SA VSS sg13_lv_nmos w=4u l=2u ng=1                 $ matches XMA1
XMB1 NB VSREF SB VSS sg13_lv_nmos w=4u l=2u ng=1                 $ matches XMA1
XMB2 NB VSREF SB VSS sg13_lv_nmos w=4u l=2u ng=1                 $ matches XMA1

* degeneration
* 250 kohm between the half tails carries no current at balance
XRD1 SA RD1 VSS rppd w=0.5u l=240u b=0                           $ 125 kohm half of the degeneration
XRD2 RD1 SB VSS rppd w=0.5u l=240u b=0                           $ 125 kohm half of the degeneration

* output mirrors
* 1:2 down from each side sets Gm near 3.4 uS while the pair slews with 2 uA
XMLA NA NA  VDDL VDD sg13_lv_pmos w=8u l=10u ng=1                $ 2 uA diode, L 10u against CLM offset
XMLB NB NB  VDDL VDD sg13_lv_pmos w=8u l=10u ng=1                $ matches XMLA
XMOA VGO NA VDDL VDD sg13_lv_pmos w=4u l=10u ng=1                $ 1:2 copy into VGO
XMOB NC  NB VDDL VDD sg13_lv_pmos w=4u l=10u ng=1                $ 1:2 copy into NC
XMNC NC  NC VSS VSS sg13_lv_nmos w=2u l=10u ng=1                 $ 1 uA diode
XMNO VGO NC VSS VSS sg13_lv_nmos w=2u l=10u ng=1                 $ 1:1 copy out of VGO

* power-down
* the mirrors sit on a headed rail, so that every path to VSS passes an off PMOS,
* and the gate lines are pulled to the rails while EN is low
XMH    VDDL ENB VDD VDD sg13_lv_pmos w=20u l=2u ng=2             $ header, few mV at 4 uA
XMOFF1 VGP EN  VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1             $ pull-up, off in operation
XMOFF4 ICM ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1             $ pull-down, off in operation
XMOFF5 NC  ENB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1             $ pull-down, off in operation

* source line preset
* 100 uA from a PMOS replica of 2.5 times the source W/L sets about 40 uA per source
* Each PRECH switch has an EN switch in series, long because a short wide NMOS
* leaks over 100 nA when off at fast and 85 C.
* XMPS cuts the replica diode from VDD, since the NMOS stack below it still leaks.
XMNI  IPS  IPS    VSS VSS sg13_lv_nmos w=10u l=10u ng=2          $ 10 uA diode
XMOFI IPS  ENB    VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1          $ pull-down in power-down
XMNR  GN   IPS    VSS VSS sg13_lv_nmos w=100u l=10u ng=20        $ 10:1, 100 uA
XMSE  GE   EN     GN  VSS sg13_lv_nmos w=20u l=4u ng=4           $ EN cut, long for leakage
XMSR  GR   PRECH  GE  VSS sg13_lv_nmos w=20u l=0.5u ng=4         $ PRECH switch
XMPS  GS   ENB    VDD VDD sg13_lv_pmos w=200u l=2u ng=20         $ EN cut, 16 mV at 100 uA
XMPR  GR   GR     GS  VDD sg13_lv_pmos w=200u l=10u ng=20        $ 2.5 times source W/L at 100 uA
XMCR  VGP  PRECH  GC  VSS sg13_lv_nmos w=20u l=0.5u ng=4         $ PRECH switch
XMCE  GC   EN     GR  VSS sg13_lv_nmos w=20u l=2u ng=4           $ EN cut, long for leakage

* wire estimates
* VGP runs to both sources and the replica preset
CWVGP VGP VSS 80f

.ends conquad_cmsrc
