* ==============================================================================
* conquad_iq.spice : I/Q multiplier macro top with co-simulated sequencer
* ==============================================================================

.include conquad_iq_analog.spice
.include conquad_control.spice

.subckt conquad_iq VDD VSS XIP XIN XQP XQN YP YN OUTIP OUTIN OUTQP OUTQN IBIAS PD CLK
+ READY

xana  VDD VSS XIP XIN XQP XQN YP YN OUTIP OUTIN OUTQP OUTQN IBIAS EN ENB SHORT SHORTB
+     PRECH PRECHB WAKE READY conquad_iq_analog
xctl  VDD VSS PD CLK EN ENB SHORT SHORTB PRECH PRECHB READY WAKE conquad_control

.ends conquad_iq
