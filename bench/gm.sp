TARQ transconductor block
.include $ROOT/design/tarq_bias.sp

* supply, PTAT reference and temperature probe
Vdd vdd 0 {vdd}
Bptat vbp 0 I=11.46n*(temper+273.15)/300.15
Bkelvin kelvin 0 V=temper+273.15

* bias at code 8
XBIAS vdd 0 vbp vdd 0 0 0 tarq_bias

* tail units, one a side for the small size and two a side for the large size
XTAILS vdd vbp tail_small_p tail_small_n tail_large_p tail_large_n tail_se_large_p tail_se_large_n tail_se_small_p tail_se_small_n tarq_tails
Vsmall_p tail_small_p sp_small 0
Vsmall_n tail_small_n sn_small 0
Vlarge_p tail_large_p sp_large 0
Vlarge_n tail_large_n sn_large 0

* differential input about signal ground
Vsg vsg 0 {0.4*vdd}
Vd vd 0 dc 0 ac 1
Einp inp vsg vd 0 0.5
Einn inn tone vd 0 -0.5

* a 20 mV tone at 1 kHz for the transient alone
* Its DC and AC values are zero, so tone equals vsg in the sweeps and the AC run.
Vtone tone vsg SIN(0 20m 1k)

* outputs held at signal ground
Vlevel held vsg dc 0
Vsmall out_small held 0
Vlarge out_large held 0

* transconductors
XSMALL vdd 0 inp inn out_small sp_small sn_small tarq_gm
XLARGE vdd 0 inp inn out_large sp_large sn_large tarq_gm

* driven from one input, as in the filter
* In the filter every transconductor has one input on vsg, so the input common mode moves
* with half the signal. These copies take the other two tails of the array.
Einse inp_se tone vd 0 1
Vse_small_p tail_se_small_p sp_se_small 0
Vse_small_n tail_se_small_n sn_se_small 0
Vse_large_p tail_se_large_p sp_se_large 0
Vse_large_n tail_se_large_n sn_se_large 0
Vse_small out_se_small held 0
Vse_large out_se_large held 0
XSMALL_SE vdd 0 inp_se vsg out_se_small sp_se_small sn_se_small tarq_gm
XLARGE_SE vdd 0 inp_se vsg out_se_large sp_se_large sn_se_large tarq_gm

.control
set wr_singlescale
set wr_vecnames

* sweep the input
dc vd -250m 250m 0.5m
let i_small = i(vsmall)
let i_large = i(vlarge)
let ib_small = i(vsmall_p) + i(vsmall_n)
let ib_large = i(vlarge_p) + i(vlarge_n)
let kelvin = v(kelvin)
let i_se_small = i(vse_small)
let i_se_large = i(vse_large)
wrdata gm_dc.txt i_small i_large ib_small ib_large kelvin i_se_small i_se_large

* sweep the held output
dc vlevel -20m 20m 2m
let i_small = i(vsmall)
let i_large = i(vlarge)
wrdata gm_out.txt i_small i_large

* mirror response
ac dec 40 100 10meg
let i_small = i(vsmall)
let i_large = i(vlarge)
wrdata gm_ac.txt i_small i_large

* drive one input with the tone: inn of XSMALL and XLARGE, inp of the one-input copies
* Five whole periods are kept after 1 ms, at 400 points a period.
option method=gear
tran 2.5u 6m 1m 2.5u
let i_small = i(vsmall)
let i_large = i(vlarge)
let i_se_small = i(vse_small)
let i_se_large = i(vse_large)
wrdata gm_tone.txt i_small i_large i_se_small i_se_large
.endc
.end
