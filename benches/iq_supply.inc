* ==============================================================================
* iq_supply.inc : I/Q bench supply, source resistors and loads
* ==============================================================================

.include power.inc

* source resistors
RXIP xips xip 1k
RXIN xins xin 1k
RXQP xqps xqp 1k
RXQN xqns xqn 1k
RYP  yps  yp  1k
RYN  yns  yn  1k

* output loads
COIP outip 0 2p
COIN outin 0 2p
COQP outqp 0 2p
COQN outqn 0 2p
