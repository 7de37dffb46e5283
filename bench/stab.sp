TARQ follower loop gains
* The channel of design/tarq.sp with both follower loops opened at fb. tests/test_wiring.py compares the rest with it.
.include $ROOT/bench/fixture.sp
.param code=8
Vdd vdd 0 {vdd}
Vsrc src vsg 0

* top level with both follower loops opened at fb
* The break sources carry no DC, so the operating point is the closed loop's.
XBIAS vdd 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XVSG vdd 0 iptat vsg fbvsg tarq_vsg
XCORE vdd 0 iptat vin vsg v1 v2 tarq_core
XBUF vdd 0 iptat v1 fbbuf vout tarq_buf
XDA3 0 trim3 dantenna l=0.78u w=0.78u
XDA2 0 trim2 dantenna l=0.78u w=0.78u
XDA1 0 trim1 dantenna l=0.78u w=0.78u
XDA0 0 trim0 dantenna l=0.78u w=0.78u
Vbreakvsg fbvsg vsg dc 0 ac 0
Vbreakbuf fbbuf vout dc 0 ac 0

* start the loop-break nets at signal ground
* The fixture starts vsg and vout there. A mismatch sample at slow_cold failed gmin and
* source stepping while the nets behind the break sources were left free.
.nodeset v(fbbuf)={0.4*vdd} v(fbvsg)={0.4*vdd}

.control
set wr_singlescale
set wr_vecnames

* open the signal-ground loop
alter @Vbreakvsg[acmag] = 1
ac dec 40 1 100meg
let t = -v(vsg) / v(fbvsg)
wrdata stab_vsg.txt t

* open the output loop
alter @Vbreakvsg[acmag] = 0
alter @Vbreakbuf[acmag] = 1
ac dec 40 1 100meg
let t = -v(vout) / v(fbbuf)
wrdata stab_buf.txt t
.endc
.end
