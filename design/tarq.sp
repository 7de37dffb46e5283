* TARQ bandpass channel

.subckt tarq vdd vss vin vout vsg iptat trim3 trim2 trim1 trim0

* bias and trim
* The bench's PTAT current enters at iptat, which is the common gate of every tail.
XBIAS vdd vss iptat trim3 trim2 trim1 trim0 tarq_bias

* signal ground
XVSG vdd vss iptat vsg vsg tarq_vsg

* filter core
XCORE vdd vss iptat vin vsg v1 v2 tarq_core

* output follower
XBUF vdd vss iptat v1 vout vout tarq_buf

* load the wiring
* Plain capacitors stand for the top-level wiring until it is drawn.
cw_vbp iptat vss 20f
cw_vsg vsg vss 20f

.ends tarq
