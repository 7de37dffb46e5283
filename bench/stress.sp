TARQ stress input
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}

* 50 mV at 1 kHz, joined at 10 ms by four cycles of 400 mV at 105 Hz
* Both tones start at a rising zero crossing and the burst ends at one.
Vtone src burst SIN(0 50m 1k)
Bburst burst vsg V=0.4*sin(2*pi*105*(time-10m))*(time >= 10m)*(time <= 10m+4/105)

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(vout) v(vsg)
tran 10u 58.1m 0 10u
let y = v(vout) - v(vsg)
wrdata stress.txt y
.endc
.end
