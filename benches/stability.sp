* stability : loop gains of the differential, output CM and summing-node CM loops
* ==============================================================================
* stability.sp : Middlebrook double injection at three loop breaks
* ==============================================================================
* The blocks are wired as in conquad_channel, with a voltage probe and a
* current probe at each break.  Every probe is 0 V and 0 A at DC, so all
* loops stay closed for the operating point.  Each loop is driven alone.

.include ../spice/conquad_analog.spice
.include supply.inc
.include inputs.inc

.param xdc=0.15 ydc=0 yac=0

* ready state
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

* blocks
XCORE xp xn yp yn sp sn vbn 0 conquad_core
XSRC  vdd 0 sp sn vsref vgo vgp icm ips vbn xp xn yp yn hi lo lo hi conquad_cmsrc
XOTA  vdd 0 sp sn gp gn outp outn cms cmg vocm iota hi lo lo hi lo hi conquad_ota
XBIAS vdd 0 ibias vbn vsref vocm vbp vddb hi lo conquad_bias
XBO   0 vbp vddb vbn iota icm ips hi lo hi conquad_bias_out

* differential loop break
* antiphase halves at the pair gates gp, gn, which return from sp, sn through Rf
VDP gp sp dc 0 ac 0
VDN gn sn dc 0 ac 0
IDP 0 gp dc 0 ac 0
IDN 0 gn dc 0 ac 0

* output CM loop break
* the error pair's gate cmg returns from the sense node cms
VCO cmg cms dc 0 ac 0
ICO 0 cmg dc 0 ac 0

* summing-node CM loop break
* the source gate line vgp returns from the transconductor output vgo
VCI vgp vgo dc 0 ac 0
ICI 0 vgp dc 0 ac 0

.control
save v(sp) v(sn) v(gp) v(gn) v(cms) v(cmg) v(vgo) v(vgp) i(VDP) i(VDN) i(VCO) i(VCI)
set wr_singlescale
set wr_vecnames

* differential loop
alter @VDP[acmag] = 0.5
alter @VDN[acmag] = 0.5
alter @VDN[acphase] = 180
ac dec 20 100 1g
let a_re = real(v(sp) - v(sn))
let a_im = imag(v(sp) - v(sn))
let b_re = real(v(gp) - v(gn))
let b_im = imag(v(gp) - v(gn))
wrdata diff_voltage.dat a_re a_im b_re b_im
alter @VDP[acmag] = 0
alter @VDN[acmag] = 0
alter @IDP[acmag] = 0.5
alter @IDN[acmag] = 0.5
alter @IDN[acphase] = 180
ac dec 20 100 1g
* drive-side share of the unit injected current
let x_re = real(1 - i(VDP) + i(VDN))
let x_im = imag(1 - i(VDP) + i(VDN))
wrdata diff_current.dat x_re x_im
alter @IDP[acmag] = 0
alter @IDN[acmag] = 0

* output CM loop
alter @VCO[acmag] = 1
ac dec 20 100 1g
let a_re = real(v(cms))
let a_im = imag(v(cms))
let b_re = real(v(cmg))
let b_im = imag(v(cmg))
wrdata cm_out_voltage.dat a_re a_im b_re b_im
alter @VCO[acmag] = 0
alter @ICO[acmag] = 1
ac dec 20 100 1g
let x_re = real(1 - i(VCO))
let x_im = imag(1 - i(VCO))
wrdata cm_out_current.dat x_re x_im
alter @ICO[acmag] = 0

* summing-node CM loop
alter @VCI[acmag] = 1
ac dec 20 100 1g
let a_re = real(v(vgo))
let a_im = imag(v(vgo))
let b_re = real(v(vgp))
let b_im = imag(v(vgp))
wrdata cm_in_voltage.dat a_re a_im b_re b_im
alter @VCI[acmag] = 0
alter @ICI[acmag] = 1
ac dec 20 100 1g
let x_re = real(1 - i(VCI))
let x_im = imag(1 - i(VCI))
wrdata cm_in_current.dat x_re x_im
.endc
.end
