* iq_current : supply current of the ready I/Q pair, block by block
* ==============================================================================
* iq_current.sp : operating point of the I/Q analog top held ready
* ==============================================================================
* Each line is the drain current of the device that feeds it from VDD, read
* from the schematic blocks; the cores draw through the PMOS sources.

.include iq_ready.inc
.include iq_inputs.inc

.param xidc=0.15 xqdc=0.15 ydc=0.15

.control
op
let total_ua     = -i(VDD) * 1e6
let sources_i_ua = (abs(@n.xdut.xchi.xsrc.xmp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xchi.xsrc.xmp2.nsg13_lv_pmos[ids])) * 1e6
let sources_q_ua = (abs(@n.xdut.xchq.xsrc.xmp1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xchq.xsrc.xmp2.nsg13_lv_pmos[ids])) * 1e6
let vsloop_i_ua  = abs(@n.xdut.xchi.xsrc.xmh.nsg13_lv_pmos[ids]) * 1e6
let vsloop_q_ua  = abs(@n.xdut.xchq.xsrc.xmh.nsg13_lv_pmos[ids]) * 1e6
let replica_i_ua = abs(@n.xdut.xchi.xsrc.xmrh.nsg13_lv_pmos[ids]) * 1e6
let replica_q_ua = abs(@n.xdut.xchq.xsrc.xmrh.nsg13_lv_pmos[ids]) * 1e6
let ota_i_ua     = abs(@n.xdut.xchi.xota.xmh.nsg13_lv_pmos[ids]) * 1e6
let ota_q_ua     = abs(@n.xdut.xchq.xota.xmh.nsg13_lv_pmos[ids]) * 1e6
let output_i_ua  = (abs(@n.xdut.xchi.xota.xm6p.nsg13_lv_pmos[ids]) + abs(@n.xdut.xchi.xota.xm6n.nsg13_lv_pmos[ids])) * 1e6
let first_i_ua   = (abs(@n.xdut.xchi.xota.xm3.nsg13_lv_pmos[ids]) + abs(@n.xdut.xchi.xota.xm4.nsg13_lv_pmos[ids])) * 1e6
let cmfb_i_ua    = (abs(@n.xdut.xchi.xota.xmd.nsg13_lv_pmos[ids]) + abs(@n.xdut.xchi.xota.xmdd.nsg13_lv_pmos[ids])) * 1e6
let mirror_ua    = abs(@n.xdut.xbias.xmhb.nsg13_lv_pmos[ids]) * 1e6
let outputs_i_ua = (abs(@n.xdut.xboi.xmpo.nsg13_lv_pmos[ids]) + abs(@n.xdut.xboi.xmpc.nsg13_lv_pmos[ids]) + abs(@n.xdut.xboi.xmpi.nsg13_lv_pmos[ids])) * 1e6
let outputs_q_ua = (abs(@n.xdut.xboq.xmpo.nsg13_lv_pmos[ids]) + abs(@n.xdut.xboq.xmpc.nsg13_lv_pmos[ids]) + abs(@n.xdut.xboq.xmpi.nsg13_lv_pmos[ids])) * 1e6
let divider_ua   = abs(@n.xdut.xbias.xmdt.nsg13_lv_pmos[ids]) * 1e6
let lines_ua     = sources_i_ua + sources_q_ua + vsloop_i_ua + vsloop_q_ua + replica_i_ua + replica_q_ua + ota_i_ua + ota_q_ua + mirror_ua + divider_ua
print total_ua lines_ua
print sources_i_ua sources_q_ua vsloop_i_ua vsloop_q_ua replica_i_ua replica_q_ua
print ota_i_ua ota_q_ua output_i_ua first_i_ua cmfb_i_ua
print mirror_ua outputs_i_ua outputs_q_ua divider_ua
.endc
.end
