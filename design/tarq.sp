* TARQ bandpass channel

.include tarq_bias.sp
.include tarq_vsg.sp
.include tarq_core.sp
.include tarq_buf.sp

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

* protect the trim gates
* Each trim pin drives a thick-oxide switch gate in the bias straight from the chip's wiring,
* so a kit antenna diode sits beside each pin. It is reverse biased at CMOS levels.
XDA3 vss trim3 dantenna l=0.78u w=0.78u $ the kit's standard antenna diode
XDA2 vss trim2 dantenna l=0.78u w=0.78u $ the kit's standard antenna diode
XDA1 vss trim1 dantenna l=0.78u w=0.78u $ the kit's standard antenna diode
XDA0 vss trim0 dantenna l=0.78u w=0.78u $ the kit's standard antenna diode

.ends tarq
