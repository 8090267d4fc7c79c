* ==============================================================================
* conquad_bias_out.spice : one channel's bias outputs and sink line boost
* ==============================================================================
* One instance a channel, on the PMOS mirror's gate line VBP and rail VDDB of
* conquad_bias.  The boost on VBN is sized for one channel's gate on that
* line, so that the preset scales with the number of channels.

.subckt conquad_bias_out VSS VBP VDDB VBN IOTA ICM IPS PRECHB WAKE READY

* ------------------------------------------------------------------------------
* Mirror outputs
* ------------------------------------------------------------------------------
* A unit is a 2.5u/4u finger, as in the mirror's diode.
XMPO  IOTA  VBP    VDDB VDDB sg13_lv_pmos w=20u  l=4u   ng=8      $ 8 units, 10 uA
XMPC  ICM   VBP    VDDB VDDB sg13_lv_pmos w=4u   l=4u   ng=1      $ 1.6 units, 2 uA
XMPI  IPM   VBP    VDDB VDDB sg13_lv_pmos w=20u  l=4u   ng=8      $ 8 units, 10 uA for the source line preset

* The source line preset works only while PRECH is high, so cut its 10 uA
* after PRECH.  Its diode in conquad_cmsrc then holds IPS near VSS.
XMSI  IPS   PRECHB IPM  VDDB sg13_lv_pmos w=10u  l=0.5u ng=2      $ PRECH cut, a few mV at 10 uA

* ------------------------------------------------------------------------------
* Sink line boost
* ------------------------------------------------------------------------------
* From EN to READY, 7.5 uA into six sink units joins the master on VBN.  The
* units run at the sinks' own current density, so the line lands where the
* master alone holds it and nothing steps when the boost leaves at READY.
* Keep the boost to READY, not PRECH: the 40 um gates charge at about 2 us per
* unit from their own current, so a PRECH-only boost left VBN 44 mV short at
* the release and 17 mV short at READY.
XMPB  BP    VBP    VDDB VDDB sg13_lv_pmos w=15u  l=4u   ng=6      $ 6 units, 7.5 uA
XMSB  BN    READY  BP   VDDB sg13_lv_pmos w=4u   l=0.5u ng=1      $ boost switch, off at READY
XMDB  BN    BN     VSS  VSS  sg13_lv_nmos w=240u l=40u  ng=24     $ six sink units
XMCB  VBN   WAKE   BN   VSS  sg13_lv_nmos w=1u   l=1u   ng=1      $ line switch, 1 um long against leakage off VBN

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWIO  IOTA  VSS 20f                                              $ to the channel's OTA
CWIC  ICM   VSS 10f                                              $ to the channel's source block
CWIP  IPS   VSS 10f                                              $ to the channel's source block

.ends conquad_bias_out
