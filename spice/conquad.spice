* ==============================================================================
* conquad.spice : multiplier macro top with co-simulated sequencer
* ==============================================================================

.include conquad_analog.spice
.include conquad_control.spice

.subckt conquad VDD VSS XP XN YP YN OUTP OUTN IBIAS PD CLK READY

xana  VDD VSS XP XN YP YN OUTP OUTN IBIAS EN ENB SHORT SHORTB PRECH PRECHB WAKE READY
+     conquad_analog
xctl  VDD VSS PD CLK EN ENB SHORT SHORTB PRECH PRECHB READY WAKE conquad_control

.ends conquad
