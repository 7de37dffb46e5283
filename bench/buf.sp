TARQ output follower gain
.include $ROOT/bench/fixture.sp
.include $ROOT/design/tarq_trim_leg.sp
.include $ROOT/design/tarq_trim_switch.sp
.param code=8
Vdd vdd 0 {vdd}

* hold the source at signal-ground level
Vground vsg 0 {0.4*vdd}
Vsrc src vsg dc 0 ac 1

* bias the follower from the trim array and close it at its own pins
XBIAS vdd 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XBUF vdd 0 iptat vin vout vout tarq_buf

.control
op
let offset_mv = 1e3 * (v(vout) - v(vin))
print offset_mv

ac lin 1 1k 1k
let gain_db = db(v(vout) / v(vin))
print gain_db
.endc
.end
