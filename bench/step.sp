TARQ trim step

* supply and PTAT current
Vdd vdd 0 {vdd}
Vss vss 0 0
Bptat vbp vss I=11.46n*(temper+273.15)/300.15

* one drawn array and one tail half unit
XB vdd vss vbp trim3 trim2 trim1 trim0 tarq_bias
XT tail vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

* hold the tail drain near the transconductor sources
Vdrain drain 0 {vdd - 0.4}
Vtail tail drain 0

* drive the trim pins at CMOS levels through 1 kOhm
* Each select source holds its bit at 0 or 1 and is altered in the control block,
* so that one mismatch draw of the array covers every code.
Vselect3 select3 0 0
Vselect2 select2 0 0
Vselect1 select1 0 0
Vselect0 select0 0 0
Etrim3 bit3 vss select3 0 {vdd}
Etrim2 bit2 vss select2 0 {vdd}
Etrim1 bit1 vss select1 0 {vdd}
Etrim0 bit0 vss select0 0 {vdd}
Rtrim3 bit3 trim3 1k
Rtrim2 bit2 trim2 1k
Rtrim1 bit1 trim1 1k
Rtrim0 bit0 trim0 1k

.control
let current = vector(16)

* step the code and collect the tail current
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vselect3 dc = $&bit3
  alter vselect2 dc = $&bit2
  alter vselect1 dc = $&bit1
  alter vselect0 dc = $&bit0
  op
  let current[code] = i(vtail)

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
