* TARQ bench fixture
.include $ROOT/design/tarq.sp
.include $ROOT/design/tarq_bias.sp

* PTAT reference current
* It follows the supply during power-up, as a PTAT generator on the same supply would, and
* arrives ptat_delay after time zero, which only the late-bias row sets. It reaches its full
* value at 0.9 vdd, so that supply ripple about the nominal supply does not modulate it.
.param ptat_delay=0 ptat_nominal=11.46n
Vptat iptat sink 0
Bptat sink 0 I={ptat_nominal}*(temper+273.15)/300.15*min(1, max(0, v(vdd)/(0.9*{vdd})))*min(1, max(0, 1 + (time - {ptat_delay})/10u))

* input source impedance and next-stage load
Rsrc src vin 10k
Cload vout 0 1p

* trim pins at CMOS levels through 1 kOhm
Etrim3 bit3 0 vdd 0 {floor(code/8)}
Etrim2 bit2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
Etrim1 bit1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
Etrim0 bit0 0 vdd 0 {code - 2*floor(code/2)}
Rtrim3 bit3 trim3 1k
Rtrim2 bit2 trim2 1k
Rtrim1 bit1 trim1 1k
Rtrim0 bit0 trim0 1k

* start the DC solution at signal ground
* Mismatch samples at slow_cold failed gmin and source stepping without it, first
* with vsg free and later, in the ground bench, with vout free, and ngspice's fallback
* to a transient operating point rested in the unbiased state.
.nodeset v(vsg)={0.4*vdd} v(vout)={0.4*vdd}
