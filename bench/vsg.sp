TARQ signal-ground level
.include $ROOT/bench/fixture.sp
.include $ROOT/design/tarq_core.sp
.include $ROOT/design/tarq_buf.sp
.include $ROOT/design/tarq_trim_leg.sp
.include $ROOT/design/tarq_trim_switch.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 PWL(0 0 100u {vdd})
Vsrc src vsg 0

.control
option method=gear reltol=1e-4
save v(vsg) v(vdd)
tran 10u 26m 0 10u

* average the last 2 ms against 0.4 vdd
* The filtered tap charges with a time constant of about 2.4 ms at slow_cold, so the
* average starts after ten of them, when the tap is within 0.01 % of its final value.
meas tran level avg v(vsg) from=24m to=26m
meas tran supply avg v(vdd) from=24m to=26m
let error = (level / (0.4 * supply) - 1) * 100
let level_mv = level * 1e3
echo "signal ground $&level_mv mV"
echo "vsg_error_pct = $&error"
.endc
.end
