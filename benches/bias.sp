* bias : IOTA, ICM and a core sink's current against nominal
* ==============================================================================
* bias.sp : bias currents of the ready macro at its operating point
* ==============================================================================

.include ready.inc
.include inputs.inc

.param xdc=0.15 ydc=0.15 yac=0

* sink replica
* Copy the drain and gate of core sink XMS1 so that the replica carries its
* current. The core is renumbered once it is extracted, so its own device
* can't be read.
ESD sdr 0 xdut.xch.xcore.d1 0 1
ESG sgr 0 xdut.vbn 0 1
XSINK sdr sgr 0 0 sg13_lv_nmos w=40u l=40u ng=4

.control
op
let iota_ua  = abs(@n.xdut.xbo.xmpo.nsg13_lv_pmos[ids]) * 1e6
let icm_ua   = abs(@n.xdut.xbo.xmpc.nsg13_lv_pmos[ids]) * 1e6
let isink_ua = @n.xsink.nsg13_lv_nmos[ids] * 1e6
print iota_ua icm_ua isink_ua

* worst relative error
let e_iota  = abs(iota_ua / 10 - 1)
let e_icm   = abs(icm_ua / 2 - 1)
let e_sink  = abs(isink_ua / 1.25 - 1)
let e_first = (e_iota + e_icm + abs(e_iota - e_icm)) / 2
let error_pct = 50 * (e_first + e_sink + abs(e_first - e_sink))
print error_pct
.endc
.end
