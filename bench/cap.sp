TARQ node capacitances
* The channel of design/tarq.sp with vsg held by a source in place of the signal ground. tests/test_wiring.py compares the rest with it.
.include $ROOT/bench/fixture.sp
.param code=8
Vdd vdd 0 {vdd}
Vsrc src vsg 0

* top level with v1 and v2 driven from outside the core
XBIAS vdd 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XCORE vdd 0 iptat vin vsg v1 v2 tarq_core
XBUF vdd 0 iptat v1 vout vout tarq_buf
XDA3 0 trim3 dantenna l=0.78u w=0.78u
XDA2 0 trim2 dantenna l=0.78u w=0.78u
XDA1 0 trim1 dantenna l=0.78u w=0.78u
XDA0 0 trim0 dantenna l=0.78u w=0.78u
Vground vsg 0 {0.4*vdd}
Vv1 v1 vsg dc 0 ac 0
Vv2 v2 vsg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* drive v1, hold v2
alter @Vv1[acmag] = 1
ac dec 10 100 10meg
let y = -i(vv1)
let h = v(vout) - v(vsg)
wrdata cap_v1.txt y h

* drive v2, hold v1
alter @Vv1[acmag] = 0
alter @Vv2[acmag] = 1
ac dec 10 100 10meg
let y = -i(vv2)
wrdata cap_v2.txt y
.endc
.end
