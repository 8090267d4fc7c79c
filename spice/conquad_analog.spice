* ==============================================================================
* conquad_analog.spice : analog top of the multiplier
* ==============================================================================

.include conquad_core.spice
.include conquad_cmsrc.spice
.include conquad_ota.spice
.include conquad_bias.spice

.subckt conquad_analog VDD VSS XP XN YP YN OUTP OUTN IBIAS EN ENB SHORT SHORTB PRECH PRECHB

XCORE XP XN YP YN SP SN VBN VSS conquad_core
XSRC  VDD VSS SP SN VSREF VGP VGP ICM IPS VBN XP XN YP YN EN ENB PRECH PRECHB conquad_cmsrc
XOTA  VDD VSS SP SN SP SN OUTP OUTN CMS CMS VOCM IOTA EN ENB SHORT SHORTB PRECH PRECHB conquad_ota
XBIAS VDD VSS IBIAS VBN VSREF VOCM IOTA ICM IPS EN ENB PRECH PRECHB conquad_bias

.ends conquad_analog
