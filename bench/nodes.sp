TARQ tone at the centre, read at v1 and at vout
* The channel of design/tarq.sp, split into its blocks so that v1 can be read. tests/test_wiring.py compares the instances.
.include $ROOT/bench/fixture.sp
.param code=8
.param amp=20m
.param freq=1k
Vdd vdd 0 {vdd}
Vsrc src vsg SIN(0 {amp} {freq})

* channel top level
XBIAS vdd 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XVSG vdd 0 iptat vsg vsg tarq_vsg
XCORE vdd 0 iptat vin vsg v1 v2 tarq_core
XBUF vdd 0 iptat v1 vout vout tarq_buf
XDA3 0 trim3 dantenna l=0.78u w=0.78u
XDA2 0 trim2 dantenna l=0.78u w=0.78u
XDA1 0 trim1 dantenna l=0.78u w=0.78u
XDA0 0 trim0 dantenna l=0.78u w=0.78u

.tran {0.005/freq} {20/freq} 0 {0.005/freq}

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(v1) v(v2) v(vout) v(vsg) v(vin)
run
let in = v(vin) - v(vsg)
let y1 = v(v1) - v(vsg)
let y2 = v(v2) - v(vsg)
let y = v(vout) - v(vsg)
let ground = v(vsg)
wrdata nodes.txt in y1 y2 y ground
.endc
.end
