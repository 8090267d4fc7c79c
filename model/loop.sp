* model loop : OTA closed through its feedback, core on its summing nodes
* ==============================================================================
* loop.sp : closed-loop response from y to the output
* ==============================================================================
* The OTA's pair gates are joined to SP and SN as in conquad_analog, and the
* core drives the summing nodes and loads them with its followers' drains.
* The bench holds the summing nodes' common mode at 8/12 VDD through two
* inductors in place of the source block's loop. They are shorts at DC and
* above 6 Gohm from 100 kHz. IOTA and VOCM come from bench sources at their
* nominal values, VBN from a kit diode as in core.sp.

.include header.spice
.include cells.spice
.include stdcells.spice
.include commonmode.inc

.option num_threads=1
.param xdc=0.15

VDD vdd 0 {vdd}

* ready state
XTHI hi vdd 0 sg13g2_tiehi
XTLO lo vdd 0 sg13g2_tielo

* bias
IOTA vdd iota 10u
VOCM vocm 0 {vdd/2}
ISB vbb vbn 1.25u
VBB vbb 0 {vdd}
XMSB vbn vbn 0 0 sg13_lv_nmos w=40u l=40u ng=4

* summing-node common mode, DC only
VSUM sum 0 {8/12*vdd}
LSP sum sp 10k
LSN sum sn 10k

* inputs through 1 kohm, y with an AC drive
VXD xsw 0 dc {xdc}
VYD ysw 0 dc 0 ac 1
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'
RXP xps xp 1k
RXN xns xn 1k
RYP yps yp 1k
RYN yns yn 1k

* output loads
COP outp 0 2p
CON outn 0 2p

XCORE xp xn yp yn sp sn vbn 0 conquad_core
XOTA  vdd 0 sp sn sp sn outp outn cms cms vocm iota hi lo lo hi lo hi conquad_ota

.control
save v(outp) v(outn)
ac dec 40 1k 100meg
let re = real(v(outp) - v(outn))
let im = imag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata loop.dat re im
.endc
.end
