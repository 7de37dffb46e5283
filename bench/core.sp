TARQ drawn core response
.include $ROOT/bench/fixture.sp
.include $ROOT/design/tarq_vsg.sp
.include $ROOT/design/tarq_buf.sp
.include $ROOT/design/tarq_trim_leg.sp
.include $ROOT/design/tarq_trim_switch.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}
Vsrc src vsg dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(xdut.v1) v(vsg)
ac dec 100 50 20k
let h = v(xdut.v1) - v(vsg)
wrdata core.txt h
.endc
.end
