TARQ power-up and tone
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq

* ramp the supply from 0 V with the tone already on
Vdd vdd 0 PWL(0 0 100u {vdd})
Vsrc src vsg SIN(0 20m 1k)

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vout) v(vsg) v(src)
tran 10u 30m 0 10u
let y = v(vout) - v(vsg)
let x = v(src) - v(vsg)
wrdata func.txt y x
.endc
.end
