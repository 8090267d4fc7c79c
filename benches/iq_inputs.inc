* ==============================================================================
* iq_inputs.inc : differential x_I, x_Q and y drive about their common modes
* ==============================================================================
* VXI, VXQ and VYD set the differential inputs, split evenly about each common
* mode.

.include commonmode.inc
VXI xisw 0 dc {xidc}
VXQ xqsw 0 dc {xqdc}
VYD ysw  0 dc {ydc}
EXIP xips 0 vol='xcm + v(xisw)/2'
EXIN xins 0 vol='xcm - v(xisw)/2'
EXQP xqps 0 vol='xcm + v(xqsw)/2'
EXQN xqns 0 vol='xcm - v(xqsw)/2'
EYP  yps  0 vol='ycm + v(ysw)/2'
EYN  yns  0 vol='ycm - v(ysw)/2'
