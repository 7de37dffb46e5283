TARQ trim leakage

.include $ROOT/design/tarq_bias.sp

* apply supply and PTAT current
Vdd vdd 0 {vdd}
Vss vss 0 0
Bptat vbp 0 I=11.46n*(temper+273.15)/300.15

* set the reference to code 8
XB vdd vss vbp trim3 trim2 trim1 trim0 tarq_bias
Vhigh high 0 {vdd}
R3 high trim3 1k
R2 0 trim2 1k
R1 0 trim1 1k
R0 0 trim0 1k

* hold an off bit-3 group on vbp
Vbit3 bit3 0 {vdd}
Rbit3 bit3 off_bit 1k
XSOFF vdd off_vbp off_bit off_legs tarq_trim_switch
Voff_switch off_vbp vbp 0
XLOFF0 vdd off_legs off_gate0 tarq_trim_leg
XLOFF1 vdd off_legs off_gate1 tarq_trim_leg
XLOFF2 vdd off_legs off_gate2 tarq_trim_leg
XLOFF3 vdd off_legs off_gate3 tarq_trim_leg
XLOFF4 vdd off_legs off_gate4 tarq_trim_leg
XLOFF5 vdd off_legs off_gate5 tarq_trim_leg
XLOFF6 vdd off_legs off_gate6 tarq_trim_leg
XLOFF7 vdd off_legs off_gate7 tarq_trim_leg
Voff0 off_gate0 vbp 0
Voff1 off_gate1 vbp 0
Voff2 off_gate2 vbp 0
Voff3 off_gate3 vbp 0
Voff4 off_gate4 vbp 0
Voff5 off_gate5 vbp 0
Voff6 off_gate6 vbp 0
Voff7 off_gate7 vbp 0

* hold an on LSB group on vbp
Rbit0 0 on_bit 1k
XSON vdd vbp on_bit on_legs tarq_trim_switch
XLON vdd on_drain vbp tarq_trim_leg
Von on_drain on_legs 0

.control
op

* sum leakage magnitudes into vbp
* Magnitudes are summed because currents of either sign move the diode current.
let leak = abs(i(voff_switch)) + abs(i(voff0)) + abs(i(voff1)) + abs(i(voff2)) + abs(i(voff3)) + abs(i(voff4)) + abs(i(voff5)) + abs(i(voff6)) + abs(i(voff7))
let lsb = i(von)
let ratio = leak/lsb
let leak_pa = leak*1e12
let lsb_pa = lsb*1e12
echo "ratio = $&ratio"
echo "leak_pa = $&leak_pa"
echo "lsb_pa = $&lsb_pa"
.endc

.end
