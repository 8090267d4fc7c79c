* ==============================================================================
* adverse.inc : every sequencer flop but count_5 started set
* ==============================================================================
* Each kit flop's master (net4, net6) and slave (net5, net2) are set to Q high
* at a rail of v0: READY, the PRECH flop (PRECH low), count 0 to 4, the
* synchroniser and EN.  The names follow the generated netlist's instance
* numbers, so check them whenever rtl/conquad_seq_cells.spice changes.

.ic v(xseq.x004.net5)={v0} v(xseq.x004.net2)=0 v(xseq.x004.net4)={v0} v(xseq.x004.net6)=0
.ic v(xseq.x005.net5)={v0} v(xseq.x005.net2)=0 v(xseq.x005.net4)={v0} v(xseq.x005.net6)=0
.ic v(xseq.x006.net5)={v0} v(xseq.x006.net2)=0 v(xseq.x006.net4)={v0} v(xseq.x006.net6)=0
.ic v(xseq.x007.net5)={v0} v(xseq.x007.net2)=0 v(xseq.x007.net4)={v0} v(xseq.x007.net6)=0
.ic v(xseq.x008.net5)={v0} v(xseq.x008.net2)=0 v(xseq.x008.net4)={v0} v(xseq.x008.net6)=0
.ic v(xseq.x009.net5)={v0} v(xseq.x009.net2)=0 v(xseq.x009.net4)={v0} v(xseq.x009.net6)=0
.ic v(xseq.x010.net5)={v0} v(xseq.x010.net2)=0 v(xseq.x010.net4)={v0} v(xseq.x010.net6)=0
.ic v(xseq.x012.net5)={v0} v(xseq.x012.net2)=0 v(xseq.x012.net4)={v0} v(xseq.x012.net6)=0
.ic v(xseq.x013.net5)={v0} v(xseq.x013.net2)=0 v(xseq.x013.net4)={v0} v(xseq.x013.net6)=0
