* ==============================================================================
* conquad_iq_analog.spice : analog top of the I/Q pair, two channels
* ==============================================================================
* Both channels share the y inputs and the gate lines VBN, VSREF and VOCM.
* Each takes its IOTA, ICM and IPS from a mirror output set of its own, so
* that no current-setting diode shares its gate line with the other channel.

.include conquad_channel.spice
.include conquad_bias.spice
.include conquad_bias_out.spice

.subckt conquad_iq_analog VDD VSS XIP XIN XQP XQN YP YN OUTIP OUTIN OUTQP OUTQN IBIAS
+ EN ENB SHORT SHORTB PRECH PRECHB WAKE READY

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------
XCHI  VDD VSS XIP XIN YP YN OUTIP OUTIN VBN VSREF VOCM IOTAI ICMI IPSI EN ENB SHORT
+     SHORTB PRECH PRECHB conquad_channel
XCHQ  VDD VSS XQP XQN YP YN OUTQP OUTQN VBN VSREF VOCM IOTAQ ICMQ IPSQ EN ENB SHORT
+     SHORTB PRECH PRECHB conquad_channel

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XBIAS VDD VSS IBIAS VBN VSREF VOCM VBP VDDB EN ENB conquad_bias
XBOI  VSS VBP VDDB VBN IOTAI ICMI IPSI PRECHB WAKE READY conquad_bias_out
XBOQ  VSS VBP VDDB VBN IOTAQ ICMQ IPSQ PRECHB WAKE READY conquad_bias_out

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
* the shared lines run between the two mirrored channels
CWYP  YP    VSS 40f                                              $ y to both cores
CWYN  YN    VSS 40f                                              $ y to both cores
CWVBN VBN   VSS 60f                                              $ sink line to the second core
CWVS  VSREF VSS 30f                                              $ to the second source block
CWVO  VOCM  VSS 30f                                              $ to the second OTA

.ends conquad_iq_analog
