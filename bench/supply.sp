TARQ supply rejection
.include $ROOT/bench/fixture.sp
.param code=8

* ripple the supply with no tone
Vdd vdd 0 dc {vdd} ac 10m

* source on vsg
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vsrc src vsg 0

* source on a quiet 0.4 vdd, in a second channel with its own bias
* The quiet reference carries no ripple, as a bank's preamplifier referred to its own ground.
Xquiet vdd 0 vinq voutq vsgq iptatq trim3 trim2 trim1 trim0 tarq
Vptatq iptatq sinkq 0
Bptatq sinkq 0 I={ptat_nominal}*(temper+273.15)/300.15
Rsrcq quiet vinq 10k
Vquiet quiet 0 {0.4*vdd}
Cloadq voutq 0 1p

.control
ac dec 10 100 10k
let out_vsg = mag(v(vout) - v(vsg))
let out_quiet = mag(v(voutq) - v(vsgq))
let tap = mag(v(vsg))
meas ac ripple_vsg_100 find out_vsg at=100
meas ac ripple_vsg_1k find out_vsg at=1k
meas ac ripple_vsg_10k find out_vsg at=10k
meas ac ripple_quiet_100 find out_quiet at=100
meas ac ripple_quiet_1k find out_quiet at=1k
meas ac ripple_quiet_10k find out_quiet at=10k
meas ac ground_1k find tap at=1k
let ground_mv = ground_1k * 1e3
echo "signal-ground ripple at 1 kHz $&ground_mv mV"
let psrr_vsg_100hz_db = 20 * log10(10m / ripple_vsg_100)
let psrr_vsg_db = 20 * log10(10m / ripple_vsg_1k)
let psrr_vsg_10khz_db = 20 * log10(10m / ripple_vsg_10k)
let psrr_quiet_100hz_db = 20 * log10(10m / ripple_quiet_100)
let psrr_quiet_db = 20 * log10(10m / ripple_quiet_1k)
let psrr_quiet_10khz_db = 20 * log10(10m / ripple_quiet_10k)
echo "psrr_vsg_100hz_db = $&psrr_vsg_100hz_db"
echo "psrr_vsg_db = $&psrr_vsg_db"
echo "psrr_vsg_10khz_db = $&psrr_vsg_10khz_db"
echo "psrr_quiet_100hz_db = $&psrr_quiet_100hz_db"
echo "psrr_quiet_db = $&psrr_quiet_db"
echo "psrr_quiet_10khz_db = $&psrr_quiet_10khz_db"
.endc
.end
