* model bias : bias block from power-down, SHORT and PRECH held high
* ==============================================================================
* bias.sp : settling of the bias block's outputs after EN rises
* ==============================================================================
* The blocks are wired as in conquad_analog, so that each output of
* conquad_bias and conquad_bias_out drives its own load. EN rises at 100 ns while SHORT and PRECH
* stay high, as in the sequencer's bias count. Zero-volt sources meter the
* three output currents.

.include header.spice
.include cells.spice
.include supply.inc
.include inputs.inc

.option num_threads=1
.param xdc=0.15 ydc=0.15 yac=0

* sequencer outputs in the bias count
VEN  en     0 PWL(0 0 100n 0 101n {vdd})
VENB enb    0 PWL(0 {vdd} 100n {vdd} 101n 0)
VPR  prech  0 {vdd}
VPRB prechb 0 0
VSH  short  0 {vdd}
VSHB shortb 0 0
* WAKE follows EN until READY, which stays low here
VRDY rdy    0 0

* current meters
VMIO iota iota_l 0
VMCM icm  icm_l  0
VMPS ips  ips_l  0

* blocks
XCORE xp xn yp yn sp sn vbn 0 conquad_core
XSRC  vdd 0 sp sn vsref vgp vgp icm_l ips_l vbn xp xn yp yn en enb prech prechb conquad_cmsrc
XOTA  vdd 0 sp sn sp sn outp outn cms cms vocm iota_l en enb short shortb prech prechb conquad_ota
XBIAS vdd 0 ibias vbn vsref vocm vbp vddb en enb conquad_bias
XBO   0 vbp vddb vbn iota icm ips prechb en rdy conquad_bias_out

.control
save v(vbn) v(vsref) v(vocm) i(VMIO) i(VMCM) i(VMPS)
tran 2n 4u
let iota = i(VMIO)
let icm = i(VMCM)
let ips = i(VMPS)
set wr_singlescale
set wr_vecnames
wrdata bias.dat iota icm ips v(vsref) v(vocm) v(vbn)
.endc
.end
