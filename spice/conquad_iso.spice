* ==============================================================================
* conquad_iso.spice : sequencer rail header, clock gate, clamps
* ==============================================================================

.subckt conquad_iso VDD VSS PD CLK VDDS CLRB CLKS SEN SSHORT SPRECH SREADY EN ENB
+ SHORT SHORTB PRECH PRECHB READY WAKE

* ------------------------------------------------------------------------------
* Header and rail decoupling
* ------------------------------------------------------------------------------
xheader     VDDS PD VDD VDD      sg13_lv_pmos w=20u l=2u ng=4      $ L 2u for low off current, W for a few mV of drop
xdecap      VSS VDDS VSS VSS     sg13_lv_nmos w=20u l=10u ng=4    $ about 2 pF against clock-edge droop

* ------------------------------------------------------------------------------
* Rail-good detector
* ------------------------------------------------------------------------------
* Ratioed pair on VDDS.  The trip rests on |Vtp| - Vtn, which holds its sign
* at every corner.
xok_up      rail_ok VSS VDDS VDDS         sg13_lv_pmos w=0.15u l=3u ng=1   $ stronger, lifts rail_ok once VDDS passes |Vtp|
xok_down    rail_ok VDDS VSS VSS          sg13_lv_nmos w=0.15u l=20u ng=1  $ long and weak, holds rail_ok low below |Vtp|
xok_delay   rail_ok VSS                   cap_cmim w=14u l=14u             $ 0.29 pF, about 0.1 to 0.25 us of release delay
* restart the delay on every PD fall
xok_reset   rail_ok PD VSS VSS            sg13_lv_nmos w=0.5u l=0.5u ng=1  $ small, only discharges xok_delay

* ------------------------------------------------------------------------------
* Clear and clock gate
* ------------------------------------------------------------------------------
xgood       CLRB PD rail_ok VDD VSS       sg13g2_nor2b_1
xhold       hold CLRB VDD VSS             sg13g2_inv_1
* Gate the clock with PD alone. Gating it with CLRB would cut a runt edge
* exactly at the release of the clear. One NOR passes CLK inverted, so that
* no node fed from VDD switches with CLK in power-down.
xclock      CLKS PD CLK VDD VSS           sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
* Sequencer outputs float while VDDS is off. Each one meets a gate whose
* series partner is held off by CLRB or hold, so no crowbar current flows.
* Every active-high output is low in power-down, so no NMOS switch gate sees
* the supply and tunnels. Each pair stacks two off devices in power-down.
xen_b       ENB SEN CLRB VDD VSS          sg13g2_nand2_1
xen         EN ENB hold VDD VSS           sg13g2_nor2_1
xshort_b    SHORTB SSHORT CLRB VDD VSS    sg13g2_nand2_1
xshort      SHORT SHORTB hold VDD VSS     sg13g2_nor2_1
xprech_b    PRECHB SPRECH CLRB VDD VSS    sg13g2_nand2_1
xprech      PRECH PRECHB hold VDD VSS     sg13g2_nor2_1
xready_b    ready_b SREADY CLRB VDD VSS   sg13g2_nand2_1
xready      READY ready_b hold VDD VSS    sg13g2_nor2_1

* ------------------------------------------------------------------------------
* Wake-up window
* ------------------------------------------------------------------------------
* high from EN to READY, for the sink line boost; low in power-down
xwake       WAKE ENB READY VDD VSS        sg13g2_nor2_1

.ends conquad_iso
