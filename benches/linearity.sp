* linearity : y swept over full scale with x at full scale
* ==============================================================================
* linearity.sp : DC y sweep, best-fit error and saturation margins
* ==============================================================================

.include ready.inc
.include inputs.inc
.include margins.inc

.param xdc=0.15 ydc=0 yac=0

.control
save v(outp) v(outn)
save v(xrf1.dr) v(xrf1.sr) v(xrf2.dr) v(xrf2.sr) v(xrf3.dr) v(xrf3.sr) v(xrf4.dr) v(xrf4.sr)
save v(xrs1.dr) v(xrs1.sr) v(xrs2.dr) v(xrs2.sr) v(xrs3.dr) v(xrs3.sr) v(xrs4.dr) v(xrs4.sr)
save v(xrt1.dr) v(xrt1.sr) v(xrt2.dr) v(xrt2.sr) v(xrt3.dr) v(xrt3.sr) v(xrt4.dr) v(xrt4.sr)
save v(xrp1.dr) v(xrp1.sr) v(xrp2.dr) v(xrp2.sr) v(xra1.dr) v(xra1.sr) v(xra2.dr) v(xra2.sr)
save v(xrb1.dr) v(xrb1.sr) v(xrb2.dr) v(xrb2.sr) v(xro1.dr) v(xro1.sr) v(xro2.dr) v(xro2.sr)
save @n.xrf1.xr.nsg13_lv_nmos[vdss] @n.xrf2.xr.nsg13_lv_nmos[vdss] @n.xrf3.xr.nsg13_lv_nmos[vdss] @n.xrf4.xr.nsg13_lv_nmos[vdss]
save @n.xrs1.xr.nsg13_lv_nmos[vdss] @n.xrs2.xr.nsg13_lv_nmos[vdss] @n.xrs3.xr.nsg13_lv_nmos[vdss] @n.xrs4.xr.nsg13_lv_nmos[vdss]
save @n.xrt1.xr.nsg13_lv_nmos[vdss] @n.xrt2.xr.nsg13_lv_nmos[vdss] @n.xrt3.xr.nsg13_lv_nmos[vdss] @n.xrt4.xr.nsg13_lv_nmos[vdss]
save @n.xrp1.xr.nsg13_lv_pmos[vdss] @n.xrp2.xr.nsg13_lv_pmos[vdss] @n.xra1.xr.nsg13_lv_nmos[vdss] @n.xra2.xr.nsg13_lv_nmos[vdss]
save @n.xrb1.xr.nsg13_lv_nmos[vdss] @n.xrb2.xr.nsg13_lv_nmos[vdss] @n.xro1.xr.nsg13_lv_nmos[vdss] @n.xro2.xr.nsg13_lv_nmos[vdss]
dc VYD -0.15 0.15 0.005
let out = v(outp) - v(outn)

* margins
* saturated devices Vds less Vdsat, triode devices Vdsat less Vds
let m_f1 = (v(xrf1.dr) - v(xrf1.sr)) - @n.xrf1.xr.nsg13_lv_nmos[vdss]
let m_f2 = (v(xrf2.dr) - v(xrf2.sr)) - @n.xrf2.xr.nsg13_lv_nmos[vdss]
let m_f3 = (v(xrf3.dr) - v(xrf3.sr)) - @n.xrf3.xr.nsg13_lv_nmos[vdss]
let m_f4 = (v(xrf4.dr) - v(xrf4.sr)) - @n.xrf4.xr.nsg13_lv_nmos[vdss]
let m_s1 = (v(xrs1.dr) - v(xrs1.sr)) - @n.xrs1.xr.nsg13_lv_nmos[vdss]
let m_s2 = (v(xrs2.dr) - v(xrs2.sr)) - @n.xrs2.xr.nsg13_lv_nmos[vdss]
let m_s3 = (v(xrs3.dr) - v(xrs3.sr)) - @n.xrs3.xr.nsg13_lv_nmos[vdss]
let m_s4 = (v(xrs4.dr) - v(xrs4.sr)) - @n.xrs4.xr.nsg13_lv_nmos[vdss]
let m_t1 = @n.xrt1.xr.nsg13_lv_nmos[vdss] - (v(xrt1.dr) - v(xrt1.sr))
let m_t2 = @n.xrt2.xr.nsg13_lv_nmos[vdss] - (v(xrt2.dr) - v(xrt2.sr))
let m_t3 = @n.xrt3.xr.nsg13_lv_nmos[vdss] - (v(xrt3.dr) - v(xrt3.sr))
let m_t4 = @n.xrt4.xr.nsg13_lv_nmos[vdss] - (v(xrt4.dr) - v(xrt4.sr))
let m_p1 = (v(xrp1.sr) - v(xrp1.dr)) - @n.xrp1.xr.nsg13_lv_pmos[vdss]
let m_p2 = (v(xrp2.sr) - v(xrp2.dr)) - @n.xrp2.xr.nsg13_lv_pmos[vdss]
let m_a1 = (v(xra1.dr) - v(xra1.sr)) - @n.xra1.xr.nsg13_lv_nmos[vdss]
let m_a2 = (v(xra2.dr) - v(xra2.sr)) - @n.xra2.xr.nsg13_lv_nmos[vdss]
let m_b1 = (v(xrb1.dr) - v(xrb1.sr)) - @n.xrb1.xr.nsg13_lv_nmos[vdss]
let m_b2 = (v(xrb2.dr) - v(xrb2.sr)) - @n.xrb2.xr.nsg13_lv_nmos[vdss]
let m_o1 = (v(xro1.dr) - v(xro1.sr)) - @n.xro1.xr.nsg13_lv_nmos[vdss]
let m_o2 = (v(xro2.dr) - v(xro2.sr)) - @n.xro2.xr.nsg13_lv_nmos[vdss]

set wr_singlescale
set wr_vecnames
wrdata linearity.dat out m_f1 m_f2 m_f3 m_f4 m_s1 m_s2 m_s3 m_s4 m_t1 m_t2 m_t3 m_t4 m_p1 m_p2 m_a1 m_a2 m_b1 m_b2 m_o1 m_o2
.endc
.end
