TARQ tone at the centre
.include $ROOT/bench/fixture.sp
.param code=8
.param amp=20m
.param freq=1k
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}
Vsrc src vsg SIN(0 {amp} {freq})
.tran {0.005/freq} {20/freq} 0 {0.005/freq}

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vout) v(vsg)
run
let y = v(vout) - v(vsg)
wrdata tone.txt y
.endc
.end
