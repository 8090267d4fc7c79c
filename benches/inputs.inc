* ==============================================================================
* inputs.inc : differential x and y drive about their common modes
* ==============================================================================
* VXD and VYD set the differential inputs, split evenly about each common mode.
* yac is the AC magnitude of y for .ac and .noise.

.include commonmode.inc
VXD xsw 0 dc {xdc}
VYD ysw 0 dc {ydc} ac {yac}
EXP xps 0 vol='xcm + v(xsw)/2'
EXN xns 0 vol='xcm - v(xsw)/2'
EYP yps 0 vol='ycm + v(ysw)/2'
EYN yns 0 vol='ycm - v(ysw)/2'
