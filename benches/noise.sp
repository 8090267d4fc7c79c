* noise : integrated differential output noise, x at full scale, y zero
* ==============================================================================
* noise.sp : .noise from 100 Hz to 10 kHz
* ==============================================================================

.include ready.inc
.include inputs.inc

.param xdc=0.15 ydc=0 yac=1

.control
noise v(outp,outn) VYD dec 20 100 10k

* spectrum for the datasheet plot
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum

setplot noise2
let output_uvrms = onoise_total * 1e6
print output_uvrms
.endc
.end
