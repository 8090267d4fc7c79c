* ==============================================================================
* conquad_channel.spice : one multiplier channel, core, sources and OTA
* ==============================================================================

.include conquad_core.spice
.include conquad_cmsrc.spice
.include conquad_ota.spice

.subckt conquad_channel VDD VSS XP XN YP YN OUTP OUTN VBN VSREF VOCM IOTA ICM IPS
+ EN ENB SHORT SHORTB PRECH PRECHB

XCORE XP XN YP YN SP SN VBN VSS conquad_core
XSRC  VDD VSS SP SN VSREF VGP VGP ICM IPS VBN XP XN YP YN EN ENB PRECH PRECHB conquad_cmsrc
XOTA  VDD VSS SP SN SP SN OUTP OUTN CMS CMS VOCM IOTA EN ENB SHORT SHORTB PRECH PRECHB conquad_ota

.ends conquad_channel
