TARQ small-signal response
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}
Vsrc src vsg dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* print the output offset
op
let offset_mv = 1e3 * (v(vout) - v(vsg))
print offset_mv

ac dec 100 50 20k
let h = v(vout) - v(vsg)
wrdata ac.txt h
.endc
.end
