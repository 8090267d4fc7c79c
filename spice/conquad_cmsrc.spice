* ==============================================================================
* conquad_cmsrc.spice : PMOS sources, summing-node loop and source line preset
* ==============================================================================
* The pair compares (SP+SN)/2 with VSREF and integrates its error on the
* source gate line.  A rise of the summing nodes raises it.  The loop's
* output VGO and the gate line VGP are joined in conquad_analog, so that a
* bench can break the loop there.  While PRECH is high a replica of the core
* sets VGP to the current that the core draws at the inputs' common modes.

.subckt conquad_cmsrc VDD VSS SP SN VSREF VGO VGP ICM IPS VBN XP XN YP YN EN ENB PRECH PRECHB

* ------------------------------------------------------------------------------
* PMOS sources
* ------------------------------------------------------------------------------
XMP1  SP   VGP    VDD  VDD  sg13_lv_pmos w=160u l=20u  ng=16   $ 3200 um2 for offset, 0.13 V over Vdsat at slow
XMP2  SN   VGP    VDD  VDD  sg13_lv_pmos w=160u l=20u  ng=16   $ matches XMP1

* ------------------------------------------------------------------------------
* Summing-node loop
* ------------------------------------------------------------------------------
* tail bias, ICM 2 uA mirrored 1:1 into each half tail
XMNB  ICM  ICM    VSS  VSS  sg13_lv_nmos w=10u  l=10u  ng=1    $ 2 uA diode, W/L 1 for tail headroom
XMNT1 SA   ICM    VSS  VSS  sg13_lv_nmos w=10u  l=10u  ng=1    $ half tail, 2 uA
XMNT2 SB   ICM    VSS  VSS  sg13_lv_nmos w=10u  l=10u  ng=1    $ half tail, 2 uA

* sense pair, SP and SN on one side so that only their mean moves the output
XMA1  NA   SP     SA   VSS  sg13_lv_nmos w=4u   l=2u   ng=1    $ weak inversion, 8 um2
XMA2  NA   SN     SA   VSS  sg13_lv_nmos w=4u   l=2u   ng=1    $ matches XMA1
XMB1  NB   VSREF  SB   VSS  sg13_lv_nmos w=4u   l=2u   ng=1    $ matches XMA1
XMB2  NB   VSREF  SB   VSS  sg13_lv_nmos w=4u   l=2u   ng=1    $ matches XMA1

* degeneration, 250 kohm between the half tails, no current at balance
XRD1  SA   RD1    VSS  rppd w=0.5u l=240u b=0                   $ 125 kohm half
XRD2  RD1  SB     VSS  rppd w=0.5u l=240u b=0                   $ 125 kohm half

* output mirrors, 1:2 down from each side for a Gm near 3.4 uS
* Keep the loads' Vsg low. Diodes in strong inversion pinned NA and NB at
* VDD - 0.55 V and left the pair in triode at fast and 1.08 V.
XMLA  NA   NA     VDDL VDD  sg13_lv_pmos w=40u  l=4u   ng=4    $ 2 uA diode near weak inversion, Vsg near Vt
XMLB  NB   NB     VDDL VDD  sg13_lv_pmos w=40u  l=4u   ng=4    $ matches XMLA
XMOA  VGA  NA     VDDL VDD  sg13_lv_pmos w=20u  l=4u   ng=2    $ 1:2 copy towards VGO
XMOB  NC   NB     VDDL VDD  sg13_lv_pmos w=20u  l=4u   ng=2    $ 1:2 copy into NC
XMNC  NC   NC     VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1    $ 1 uA diode
XMNO  VGB  NC     VSS  VSS  sg13_lv_nmos w=2u   l=10u  ng=1    $ 1:1 copy out of VGO

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The mirrors sit on a headed rail and VGP is pulled to VDD while EN is low.
* XMSO cuts XMOA from the pulled-up gate line, which otherwise back-feeds the
* switched-off rail, and XMSB stacks a second off device over XMNO. Both are
* NMOS because VGO sits near 0.37 V at slow, where a PMOS pass switch with its
* gate at 0 V would sit at threshold.
XMH   VDDL ENB    VDD  VDD  sg13_lv_pmos w=20u  l=2u   ng=2    $ header, few mV at 7 uA
XMSO  VGO  EN     VGA  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1    $ series cut, 1 uA
XMSB  VGO  EN     VGB  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1    $ series cut, matches XMSO
XMOF1 VGP  EN     VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1    $ pull-up, off in operation
XMOF4 ICM  ENB    VSS  VSS  sg13_lv_nmos w=1u   l=0.5u ng=1    $ pull-down, off in operation
XMOF5 NC   ENB    VSS  VSS  sg13_lv_nmos w=1u   l=0.5u ng=1    $ pull-down, off in operation

* ------------------------------------------------------------------------------
* Source line preset
* ------------------------------------------------------------------------------
* XMR is a quarter source on VGP and feeds a replica of the core at an eighth.
* The follower XMLS closes the loop from its drain RF back to VGP, so that
* VGP settles where XMR carries the replica's current, and holds RF near VS.
* The 100 uA sink pulls VGP down from VDD at about 1.5 V/us while PRECH is high.

* sink current, 10:1 from IPS
XMNI  IPS  IPS    VSS  VSS  sg13_lv_nmos w=10u  l=10u  ng=2    $ 10 uA diode
XMOFI IPS  ENB    VSS  VSS  sg13_lv_nmos w=1u   l=0.5u ng=1    $ pull-down in power-down
XMNR  GN   IPS    VSS  VSS  sg13_lv_nmos w=100u l=10u  ng=20   $ 10:1, 100 uA
XMSN  GF   EN     GN   VSS  sg13_lv_nmos w=3u   l=1u   ng=1    $ EN cut, narrow for a low-leakage stack
XMSE  GE   PRECH  GF   VSS  sg13_lv_nmos w=3u   l=1u   ng=1    $ PRECH cut, matches XMSN
XMSR  VGP  PRECH  GE   VSS  sg13_lv_nmos w=20u  l=1u   ng=2    $ PRECH switch
* Lift GE to VDD while PRECH is low in operation, so that XMSR has its source
* on VGP with the gate 0.4 V to 0.75 V below it. XMSR leaked 250 nA into VGP at
* fast and 85 C with GE at ground, a 75 mV offset of the summing nodes. XMPV
* drops the lift in power-down, where it would put VDD across the cuts.
XMPU  GE   PRECH  GP   VDD  sg13_lv_pmos w=1u   l=1u   ng=1    $ lifts GE, off while PRECH is high
XMPV  GP   ENB    VDD  VDD  sg13_lv_pmos w=1u   l=1u   ng=1    $ EN header, off in power-down

* replica source and follower
* The replica and its follower draw only while PRECH is high.  After PRECH,
* XMR is cut at both ends, so that RF holds on XCRF, and XMLC parts the
* follower from VGP.  Cut at its drain alone, RF rose to VDD and XMR's
* channel kicked VGP by 13 mV, for 3.4 us of wake-up at typ.  Cut at both
* ends with the follower left on VGP, RF's step and LD's charge reached VGP
* through XMLS, for 4.2 us at fast.
XMRH  RS   PRECHB VDD  VDD  sg13_lv_pmos w=20u  l=0.5u ng=2    $ replica header, few mV at 7 uA
XMR   RF   VGP    RS   VDD  sg13_lv_pmos w=40u  l=20u  ng=4    $ four source fingers, a quarter source
XMLS  LD   RF     LS   VSS  sg13_lv_nmos w=200u l=0.5u ng=20   $ weak inversion at 100 uA, RF about VS
XMLC  LS   PRECH  VGP  VSS  sg13_lv_nmos w=40u  l=0.5u ng=4    $ follower cut, 0.2 kohm at 100 uA
XMHS  LD   PRECHB LH   VDD  sg13_lv_pmos w=80u  l=1u   ng=4    $ PRECH switch
XMHE  LH   PRECHB VDD  VDD  sg13_lv_pmos w=80u  l=0.5u ng=4    $ PRECH header, stacks a second off device over LD
XCRF  RF   VSS    cap_cmim w=36.5u l=36.5u                      $ 2 pF, damps the preset loop, MIM for no gate leakage
* hold RF at VDD in power-down, so that the preset starts from the low-current side
XMRU  RF   EN     VDD  VDD  sg13_lv_pmos w=1u   l=0.5u ng=1    $ pull-up in power-down
XMRC  RG   PRECHB RF   VDD  sg13_lv_pmos w=10u  l=0.5u ng=1    $ replica cut after PRECH and in power-down

* replica of the core at an eighth
* Each node carries one follower and one triode device on each x input, so that
* the x*y terms cancel as they do between SP and SN. The narrow triode devices
* lose 3 to 10% of their current to the narrow-width effect against the core's
* 5 um fingers, and their width is trimmed to match at typ.
XRF1  RG   YP     QD1  VSS  sg13_lv_nmos w=15u  l=18u  ng=1    $ two followers' share
XRT1  QD1  XP     VSS  VSS  sg13_lv_nmos w=1.29u l=54u ng=1    $ an eighth triode, narrow-width trim
XRT3  QD1  XN     VSS  VSS  sg13_lv_nmos w=1.29u l=54u ng=1    $ matches XRT1
XRS1  QD1  VBN    VSS  VSS  sg13_lv_nmos w=10u  l=40u  ng=1    $ a quarter sink
XRF2  RG   YN     QD2  VSS  sg13_lv_nmos w=15u  l=18u  ng=1    $ matches XRF1
XRT2  QD2  XN     VSS  VSS  sg13_lv_nmos w=1.29u l=54u ng=1    $ matches XRT1
XRT4  QD2  XP     VSS  VSS  sg13_lv_nmos w=1.29u l=54u ng=1    $ matches XRT1
XRS2  QD2  VBN    VSS  VSS  sg13_lv_nmos w=10u  l=40u  ng=1    $ matches XRS1
* stand-in for the Rf current, a quarter of 0.95 uA
XRSR  RG   ICM    VSS  VSS  sg13_lv_nmos w=2.5u l=20u  ng=1    $ 0.24 uA from ICM

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWVGP VGP  VSS 100f                                             $ sources, replica and follower
CWRF  RF   VSS 20f                                              $ replica drain

.ends conquad_cmsrc
