* offset : untrimmed output offset at x = y = 0
* ==============================================================================
* offset.sp : operating-point output offset in the ready state
* ==============================================================================
* Runs as the nominal netlist or, under a row with samples, one mismatch
* sample; the row picks the models, so the deck names none.

.include ready.inc
.include inputs.inc

.param xdc=0 ydc=0 yac=0

.control
save v(outp) v(outn)
op
let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv
.endc
.end
