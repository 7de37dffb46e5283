TARQ trim step

* bias one tail half unit at a fixed code
.subckt trim_point vdd vss tail params: code=0
XB vdd vss vbp trim3 trim2 trim1 trim0 tarq_bias
Bptat vbp vss I=10n*(temper+273.15)/300.15
XT tail vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

* drive the trim pins at CMOS levels through 1 kOhm
Etrim3 bit3 vss vdd vss {floor(code/8)}
Etrim2 bit2 vss vdd vss {floor(code/4) - 2*floor(code/8)}
Etrim1 bit1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
Etrim0 bit0 vss vdd vss {code - 2*floor(code/2)}
Rtrim3 bit3 trim3 1k
Rtrim2 bit2 trim2 1k
Rtrim1 bit1 trim1 1k
Rtrim0 bit0 trim0 1k
.ends trim_point

Vdd vdd 0 {vdd}
Vss vss 0 0

* hold the tail drains near the transconductor sources
Vdrain drain 0 {vdd - 0.4}

* set up every code
Xp0 vdd vss tail0 trim_point code=0
Xp1 vdd vss tail1 trim_point code=1
Xp2 vdd vss tail2 trim_point code=2
Xp3 vdd vss tail3 trim_point code=3
Xp4 vdd vss tail4 trim_point code=4
Xp5 vdd vss tail5 trim_point code=5
Xp6 vdd vss tail6 trim_point code=6
Xp7 vdd vss tail7 trim_point code=7
Xp8 vdd vss tail8 trim_point code=8
Xp9 vdd vss tail9 trim_point code=9
Xp10 vdd vss tail10 trim_point code=10
Xp11 vdd vss tail11 trim_point code=11
Xp12 vdd vss tail12 trim_point code=12
Xp13 vdd vss tail13 trim_point code=13
Xp14 vdd vss tail14 trim_point code=14
Xp15 vdd vss tail15 trim_point code=15
V0 tail0 drain 0
V1 tail1 drain 0
V2 tail2 drain 0
V3 tail3 drain 0
V4 tail4 drain 0
V5 tail5 drain 0
V6 tail6 drain 0
V7 tail7 drain 0
V8 tail8 drain 0
V9 tail9 drain 0
V10 tail10 drain 0
V11 tail11 drain 0
V12 tail12 drain 0
V13 tail13 drain 0
V14 tail14 drain 0
V15 tail15 drain 0

.control
op

* collect the tail currents
let current = vector(16)
let current[0] = i(v0)
let current[1] = i(v1)
let current[2] = i(v2)
let current[3] = i(v3)
let current[4] = i(v4)
let current[5] = i(v5)
let current[6] = i(v6)
let current[7] = i(v7)
let current[8] = i(v8)
let current[9] = i(v9)
let current[10] = i(v10)
let current[11] = i(v11)
let current[12] = i(v12)
let current[13] = i(v13)
let current[14] = i(v14)
let current[15] = i(v15)

* print each code with its step from the one below
let code = 0
while code < 16
  let tail_na = current[code] * 1e9
  if code > 0
    let rise_pct = 100 * (current[code] / current[code - 1] - 1)
    echo "code $&code tail $&tail_na nA, step $&rise_pct %"
  else
    echo "code $&code tail $&tail_na nA"
  end
  let code = code + 1
end

* find the largest step and the span about code 8
let steps = 100 * (current[1,15] / current[0,14] - 1)
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let span_low_pct = 100 * (current[0] / current[8] - 1)
let span_high_pct = 100 * (current[15] / current[8] - 1)

* A step that does not rise breaks the trim law, so the step figure is set far over the limit.
if min_step_pct <= 0
  echo "steps are not monotonic, smallest step $&min_step_pct %"
  let max_step_pct = 100
end
echo "min_step_pct = $&min_step_pct"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "max_step_pct = $&max_step_pct"
.endc

.end
