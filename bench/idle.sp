TARQ supply current
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 PWL(0 0 100u {vdd})
Vsrc src vsg 0

.control
option method=gear reltol=1e-4
tran 10u 20m 0 10u

* average over the last 5 ms, PTAT current taken out
meas tran supply avg i(Vdd) from=15m to=20m
meas tran reference avg i(Vptat) from=15m to=20m
let idd = (-supply - reference) * 1e9
let ptat = reference * 1e9
echo "PTAT reference current $&ptat nA"
echo "idd_na = $&idd"
.endc
.end
