TARQ supply current
.include $ROOT/bench/fixture.sp
.param code=8
Vdd vdd 0 PWL(0 0 100u {vdd})
Vsrc src vsg 0

* channel with each block on its own ammeter
* The instances repeat design/tarq.sp with vdd split by block; tests/test_wiring.py compares them.
Vbias vdd vdd_bias 0
Vvsg vdd vdd_vsg 0
Vcore vdd vdd_core 0
Vbuf vdd vdd_buf 0
XBIAS vdd_bias 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XVSG vdd_vsg 0 iptat vsg vsg tarq_vsg
XCORE vdd_core 0 iptat vin vsg v1 v2 tarq_core
XBUF vdd_buf 0 iptat v1 vout vout tarq_buf
XDA3 0 trim3 dantenna l=0.78u w=0.78u
XDA2 0 trim2 dantenna l=0.78u w=0.78u
XDA1 0 trim1 dantenna l=0.78u w=0.78u
XDA0 0 trim0 dantenna l=0.78u w=0.78u

.control
option method=gear reltol=1e-4
tran 10u 20m 0 10u

* average over the last 5 ms, PTAT current taken out
meas tran supply avg i(Vdd) from=15m to=20m
meas tran reference avg i(Vptat) from=15m to=20m
meas tran bias avg i(Vbias) from=15m to=20m
meas tran ground avg i(Vvsg) from=15m to=20m
meas tran core avg i(Vcore) from=15m to=20m
meas tran follower avg i(Vbuf) from=15m to=20m
let idd = (-supply - reference) * 1e9
let ptat = reference * 1e9
let idd_bias = bias * 1e9
let idd_vsg = ground * 1e9
let idd_core = core * 1e9
let idd_buf = follower * 1e9
echo "PTAT reference current $&ptat nA"
echo "idd_bias_na = $&idd_bias"
echo "idd_vsg_na = $&idd_vsg"
echo "idd_core_na = $&idd_core"
echo "idd_buf_na = $&idd_buf"
echo "idd_na = $&idd"
.endc
.end
