* model ota : OTA alone, open-loop differential gain against frequency
* ==============================================================================
* ota.sp : open-loop gain and unity-gain frequency of the OTA
* ==============================================================================
* The pair gates GP and GN are driven by the bench about 8/12 VDD, while SP and
* SN, the far ends of the feedback network, are held there.  Rf then loads the
* outputs as in the closed loop.  IOTA and VOCM come from bench sources at
* their nominal values.

.include header.spice
.include cells.spice
.include stdcells.spice

.option num_threads=1

VDD vdd 0 {vdd}

* ready state
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

* bias
IOTA vdd iota 10u
VOCM vocm 0 {vdd/2}

* inputs and held summing nodes
VGP gp 0 dc {8/12*vdd} ac 0.5
VGN gn 0 dc {8/12*vdd} ac -0.5
VSP sp 0 {8/12*vdd}
VSN sn 0 {8/12*vdd}

* output loads
COP outp 0 2p
CON outn 0 2p

XOTA vdd 0 sp sn gp gn outp outn cms cms vocm iota hi lo lo hi lo hi conquad_ota

.control
save v(outp) v(outn)
op
print v(outp) v(outn)
ac dec 20 1 1g
let gain = v(outn) - v(outp)
set wr_singlescale
set wr_vecnames
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota.dat gain_re gain_im
.endc
.end
