TARQ response against a quiet reference
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}

* hang the source on a quiet 0.4 vdd
* A bank's shared preamplifier drives every channel from its own reference, so the
* capacitor current that returns into vsg is not common to the input here.
Vquiet quiet 0 {0.4*vdd}
Vsrc src quiet dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 100 50 20k
let h = v(vout) - v(vsg)
let ripple = v(vsg)
wrdata ground.txt h ripple
.endc
.end
