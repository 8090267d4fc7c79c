* ==============================================================================
* conquad_analog.spice : analog top of the multiplier, one channel
* ==============================================================================

.include conquad_channel.spice
.include conquad_bias.spice
.include conquad_bias_out.spice

.subckt conquad_analog VDD VSS XP XN YP YN OUTP OUTN IBIAS EN ENB SHORT SHORTB PRECH PRECHB
+ WAKE READY

XCH   VDD VSS XP XN YP YN OUTP OUTN VBN VSREF VOCM IOTA ICM IPS EN ENB SHORT SHORTB PRECH
+     PRECHB conquad_channel
XBIAS VDD VSS IBIAS VBN VSREF VOCM VBP VDDB EN ENB conquad_bias
XBO   VSS VBP VDDB VBN IOTA ICM IPS PRECHB WAKE READY conquad_bias_out

.ends conquad_analog
