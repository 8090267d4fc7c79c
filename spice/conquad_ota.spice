* ==============================================================================
* conquad_ota.spice : two-stage Miller OTA with output CMFB and feedback
* ==============================================================================

* GP, GN (pair gates) and CMG (CMFB pair gate) are joined to SP, SN and CMS in
* conquad_analog.  They are ports only so that a bench can break the loops.

.subckt conquad_ota VDD VSS SP SN GP GN OUTP OUTN CMS CMG VOCM IOTA EN ENB SHORT SHORTB PRECH PRECHB

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
* Every PMOS sits on VDDO behind one header on ENB, so that in power-down each
* path from VDD passes this off device, and no switch sits in a signal line.
XMH    VDDO  ENB   VDD   VDD  sg13_lv_pmos w=60u   l=2u    ng=6     $ header, under 65 mV at 91 uA
* Hold the headed rail low in power-down. Left floating, it and the nodes
* behind it made the power-down operating point singular at ss, 1.32 V, -40 C.
XMOFH  VDDO  ENB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1     $ pull-down, small against the header's leakage

* ------------------------------------------------------------------------------
* Bias line
* ------------------------------------------------------------------------------
* IOTA (10 uA) is the diode and gate line of every NMOS current source.
* NMOS unit is 4u/4u (one finger) at 2 uA, so every mirror ratio is a finger count.
* Long L holds the ratios against the spread of drain voltages.
XMB0   IOTA  IOTA  VSS   VSS  sg13_lv_nmos w=20u   l=4u    ng=5     $ master, 5 units
XMB1   IOTA  ENB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1     $ power-down clamp, small against gate leakage

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Self-cascode tail: the summing nodes follow the output common mode through Rf,
* so tail conductance feeds an output CM loop that the CMFB must dominate.
XM5A   TAILS IOTA  VSS   VSS  sg13_lv_nmos w=48u   l=8u    ng=8     $ tail 16 uA, lower half
XM5B   TAIL  IOTA  TAILS VSS  sg13_lv_nmos w=96u   l=2u    ng=8     $ W/L 8x lower half
XM1    DN    GP    TAIL  VSS  sg13_lv_nmos w=10u   l=2.5u  ng=2     $ W/L 4 lowers TAIL for drain headroom, 25 um2
XM2    DP    GN    TAIL  VSS  sg13_lv_nmos w=10u   l=2.5u  ng=2     $ matches XM1
XM3    DN    PL    VDDO  VDDO sg13_lv_pmos w=16u   l=2u    ng=8     $ load 8 uA, twice the CMFB diode
XM4    DP    PL    VDDO  VDDO sg13_lv_pmos w=16u   l=2u    ng=8     $ load 8 uA, twice the CMFB diode

* ------------------------------------------------------------------------------
* Output CMFB
* ------------------------------------------------------------------------------
* Sense average of OUTP and OUTN
XRS1A  OUTP  RS1   VSS  rppd w=0.5u l=144u b=0                      $ 4 x 75 kohm, 300 kohm sense arm
XRS1B  RS1   RS2   VSS  rppd w=0.5u l=144u b=0
XRS1C  RS2   RS3   VSS  rppd w=0.5u l=144u b=0
XRS1D  RS3   CMS   VSS  rppd w=0.5u l=144u b=0
XRS2A  OUTN  RS4   VSS  rppd w=0.5u l=144u b=0                      $ 4 x 75 kohm, 300 kohm sense arm
XRS2B  RS4   RS5   VSS  rppd w=0.5u l=144u b=0
XRS2C  RS5   RS6   VSS  rppd w=0.5u l=144u b=0
XRS2D  RS6   CMS   VSS  rppd w=0.5u l=144u b=0
XCS1   CMS   OUTP  cap_cmim w=14.1u l=14.1u                         $ 0.3 pF, bypasses sense pole
XCS2   CMS   OUTN  cap_cmim w=14.1u l=14.1u                         $ 0.3 pF, bypasses sense pole

* Error amplifier, CMS against VOCM
* Degenerate the pair so that the CM loop crosses near 3.5 MHz, below the output pole.
* Split tails keep the degeneration free of DC drop, for headroom at slow.
XMC5A  CS1A  IOTA  VSS   VSS  sg13_lv_nmos w=12u   l=8u    ng=2     $ tail 4 uA, matches XM5A
XMC6A  CS1   IOTA  CS1A  VSS  sg13_lv_nmos w=24u   l=2u    ng=2     $ tail 4 uA, matches XM5B
XMC5B  CS2A  IOTA  VSS   VSS  sg13_lv_nmos w=12u   l=8u    ng=2     $ tail 4 uA, matches XM5A
XMC6B  CS2   IOTA  CS2A  VSS  sg13_lv_nmos w=24u   l=2u    ng=2     $ matches XMC6A
XRD1   CS1   CSM   VSS  rppd w=0.5u l=38.5u b=0                     $ 20 kohm, half of degeneration
XRD2   CSM   CS2   VSS  rppd w=0.5u l=38.5u b=0                     $ 20 kohm, half of degeneration
XMC1   PL    CMG   CS1   VSS  sg13_lv_nmos w=40u   l=1u    ng=8     $ wide for tail headroom at slow
XMC2   PLD   VOCM  CS2   VSS  sg13_lv_nmos w=40u   l=1u    ng=8     $ matches XMC1

* Diode loads; PL sets the first-stage loads
XMD    PL    PL    VDDO  VDDO sg13_lv_pmos w=8u    l=2u    ng=4     $ 4 uA diode, wide to lift PL
XMDD   PLD   PLD   VDDO  VDDO sg13_lv_pmos w=8u    l=2u    ng=4     $ dummy diode, matches XMD
XMU1   PL    EN    VDDO  VDDO sg13_lv_pmos w=1u    l=0.5u  ng=1     $ power-down pull-up
XMU2   PLD   EN    VDDO  VDDO sg13_lv_pmos w=1u    l=0.5u  ng=1     $ power-down pull-up

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* DP drives OUTP, so SN is the non-inverting input for OUTP.
XM6P   OUTP  DP    VDDO  VDDO sg13_lv_pmos w=120u  l=1u    ng=24    $ driver 32 uA, wide to lift DP
XM6N   OUTN  DN    VDDO  VDDO sg13_lv_pmos w=120u  l=1u    ng=24    $ driver 32 uA, wide to lift DN
XM7P   OUTP  IOTA  VSS   VSS  sg13_lv_nmos w=64u   l=4u    ng=16    $ sink 32 uA, 16 units
XM7N   OUTN  IOTA  VSS   VSS  sg13_lv_nmos w=64u   l=4u    ng=16    $ sink 32 uA, 16 units
XMU3   DP    EN    VDDO  VDDO sg13_lv_pmos w=1u    l=0.5u  ng=1     $ power-down pull-up
XMU4   DN    EN    VDDO  VDDO sg13_lv_pmos w=1u    l=0.5u  ng=1     $ power-down pull-up

* Miller compensation
XRZP   DP    ZP    VSS  rppd w=1u l=42u b=0                         $ 11 kohm, zero into left half plane
XCCP   ZP    OUTP  cap_cmim w=25.8u l=25.8u                         $ 1 pF, GBW near 24 MHz at typ
XRZN   DN    ZN    VSS  rppd w=1u l=42u b=0                         $ 11 kohm, zero into left half plane
XCCN   ZN    OUTN  cap_cmim w=25.8u l=25.8u                         $ 1 pF, GBW near 24 MHz at typ

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------
* 6 x 137.5 squares of rppd, 212 kohm with heads and width bias, in parallel with 0.4 pF
XRFP1  OUTP  FP1   VSS  rppd w=1u l=137.5u b=0
XRFP2  FP1   FP2   VSS  rppd w=1u l=137.5u b=0
XRFP3  FP2   FP3   VSS  rppd w=1u l=137.5u b=0
XRFP4  FP3   FP4   VSS  rppd w=1u l=137.5u b=0
XRFP5  FP4   FP5   VSS  rppd w=1u l=137.5u b=0
XRFP6  FP5   SP    VSS  rppd w=1u l=137.5u b=0
XCFP   SP    OUTP  cap_cmim w=16.3u l=16.3u                         $ 0.4 pF, bottom plate on OUTP
XRFN1  OUTN  FN1   VSS  rppd w=1u l=137.5u b=0
XRFN2  FN1   FN2   VSS  rppd w=1u l=137.5u b=0
XRFN3  FN2   FN3   VSS  rppd w=1u l=137.5u b=0
XRFN4  FN3   FN4   VSS  rppd w=1u l=137.5u b=0
XRFN5  FN4   FN5   VSS  rppd w=1u l=137.5u b=0
XRFN6  FN5   SN    VSS  rppd w=1u l=137.5u b=0
XCFN   SN    OUTN  cap_cmim w=16.3u l=16.3u                         $ 0.4 pF, bottom plate on OUTN

* ------------------------------------------------------------------------------
* Equalising switches
* ------------------------------------------------------------------------------
XMSHN  OUTP  SHORT  OUTN  VSS  sg13_lv_nmos w=2u  l=0.13u ng=1      $ OUTP to OUTN
XMSHP  OUTP  SHORTB OUTN  VDD  sg13_lv_pmos w=4u  l=0.13u ng=1      $ OUTP to OUTN
XMPRN  SP    PRECH  SN    VSS  sg13_lv_nmos w=2u  l=0.13u ng=1      $ SP to SN
XMPRP  SP    PRECHB SN    VDD  sg13_lv_pmos w=4u  l=0.13u ng=1      $ SP to SN

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWOP   OUTP  VSS  60f                                               $ wire estimate, pin, plate bottoms
CWON   OUTN  VSS  60f                                               $ wire estimate, pin, plate bottoms
CWSP   SP    VSS  15f                                               $ wire estimate, pair gate and Rf
CWSN   SN    VSS  15f                                               $ wire estimate, pair gate and Rf
CWIO   IOTA  VSS  50f                                               $ wire estimate, bias line
CWPL   PL    VSS  10f                                               $ wire estimate, load gate line
CWDP   DP    VSS  12f                                               $ wire estimate, driver gate, 24 fingers
CWDN   DN    VSS  12f                                               $ wire estimate, driver gate, 24 fingers
CWCM   CMS   VSS  10f                                               $ wire estimate, sense node
CWVO   VDDO  VSS  20f                                               $ wire estimate, header rail
CWZP   ZP    VSS  5f                                                $ wire estimate, Cc top plate
CWZN   ZN    VSS  5f                                                $ wire estimate, Cc top plate

.ends conquad_ota
