* ==============================================================================
* margins.inc : kit replicas for saturation margins by node voltage
* ==============================================================================
* Each replica copies the drain, gate and source voltages of one device of the
* macro, so it carries the same current and its own vdss is that device's
* Vdsat.  Inner devices of an extracted core are renumbered and can't be read,
* which is why the margins are taken this way.  Sizes follow the netlists in
* spice/ and must be changed with them.

.subckt margin_nmos d g s w=1u l=1u ng=1
EDR dr 0 d 0 1
EGR gr 0 g 0 1
ESR sr 0 s 0 1
XR  dr gr sr 0 sg13_lv_nmos w={w} l={l} ng={ng}
.ends margin_nmos

.subckt margin_pmos d g s b w=1u l=1u ng=1
EDR dr 0 d 0 1
EGR gr 0 g 0 1
ESR sr 0 s 0 1
EBR br 0 b 0 1
XR  dr gr sr br sg13_lv_pmos w={w} l={l} ng={ng}
.ends margin_pmos

* followers
XRF1 xdut.xch.sp yp xdut.xch.xcore.d1 margin_nmos w=60u l=18u ng=6
XRF2 xdut.xch.sp yn xdut.xch.xcore.d2 margin_nmos w=60u l=18u ng=6
XRF3 xdut.xch.sn yp xdut.xch.xcore.d3 margin_nmos w=60u l=18u ng=6
XRF4 xdut.xch.sn yn xdut.xch.xcore.d4 margin_nmos w=60u l=18u ng=6

* sinks
XRS1 xdut.xch.xcore.d1 xdut.vbn 0 margin_nmos w=40u l=40u ng=4
XRS2 xdut.xch.xcore.d2 xdut.vbn 0 margin_nmos w=40u l=40u ng=4
XRS3 xdut.xch.xcore.d3 xdut.vbn 0 margin_nmos w=40u l=40u ng=4
XRS4 xdut.xch.xcore.d4 xdut.vbn 0 margin_nmos w=40u l=40u ng=4

* triode devices
XRT1 xdut.xch.xcore.d1 xp 0 margin_nmos w=10u l=54u ng=2
XRT2 xdut.xch.xcore.d2 xn 0 margin_nmos w=10u l=54u ng=2
XRT3 xdut.xch.xcore.d3 xn 0 margin_nmos w=10u l=54u ng=2
XRT4 xdut.xch.xcore.d4 xp 0 margin_nmos w=10u l=54u ng=2

* PMOS sources
XRP1 xdut.xch.sp xdut.xch.vgp vdd vdd margin_pmos w=160u l=20u ng=16
XRP2 xdut.xch.sn xdut.xch.vgp vdd vdd margin_pmos w=160u l=20u ng=16

* summing-node loop sense pair
XRA1 xdut.xch.xsrc.na xdut.xch.sp    xdut.xch.xsrc.sa margin_nmos w=4u l=2u ng=1
XRA2 xdut.xch.xsrc.na xdut.xch.sn    xdut.xch.xsrc.sa margin_nmos w=4u l=2u ng=1
XRB1 xdut.xch.xsrc.nb xdut.vsref xdut.xch.xsrc.sb margin_nmos w=4u l=2u ng=1
XRB2 xdut.xch.xsrc.nb xdut.vsref xdut.xch.xsrc.sb margin_nmos w=4u l=2u ng=1

* OTA input pair
XRO1 xdut.xch.xota.dn xdut.xch.sp xdut.xch.xota.tail margin_nmos w=10u l=2.5u ng=2
XRO2 xdut.xch.xota.dp xdut.xch.sn xdut.xch.xota.tail margin_nmos w=10u l=2.5u ng=2
