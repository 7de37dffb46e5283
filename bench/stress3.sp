TARQ stress input, three-transconductor wiring
* The channel of design/tarq.sp with the core swapped for a copy that drops G4. tests/test_wiring.py compares the rest with it.
.include $ROOT/bench/fixture.sp
.param code=8
Vdd vdd 0 {vdd}

* core wired with three transconductors
* A copy for comparison with the model only: G1 takes vin against v1 and damps v1 itself,
* G4 is left out and its tail outputs are tied to vdd, where they carry no current.
* The capacitors must stay those of design/tarq_core.sp; tests/test_wiring.py compares them.
.subckt tarq_core3 vdd vss vbp vin vsg v1 v2
XG1 well vss vin v1 v1 s1p s1n tarq_gm
XG3 well vss vsg v2 v1 s3p s3n tarq_gm
XG2 well vss v1 vsg v2 s2p s2n tarq_gm
XTAILS vdd vbp s1p s1n s2p s2n s3p s3n vdd vdd tarq_tails
XMW well vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XMD well well vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
XCWa well vss cap_cmim w=30u l=30u
XCWb well vss cap_cmim w=30u l=30u
XCWc well vss cap_cmim w=30u l=30u
XC1a v1 vsg cap_cmim w=30u l=27.7u
XC1b v1 vsg cap_cmim w=30u l=27.7u
XC1c v1 vsg cap_cmim w=30u l=27.7u
XC1d v1 vsg cap_cmim w=30u l=27.7u
XC1e v1 vsg cap_cmim w=30u l=27.7u
XC1f v1 vsg cap_cmim w=30u l=27.7u
XC1g v1 vsg cap_cmim w=30u l=27.7u
XC1h v1 vsg cap_cmim w=30u l=27.7u
XC2a v2 vsg cap_cmim w=30u l=29.2u
XC2b v2 vsg cap_cmim w=30u l=29.2u
XC2c v2 vsg cap_cmim w=30u l=29.2u
XC2d v2 vsg cap_cmim w=30u l=29.2u
XC2e v2 vsg cap_cmim w=30u l=29.2u
XC2f v2 vsg cap_cmim w=30u l=29.2u
XC2g v2 vsg cap_cmim w=30u l=29.2u
XC2h v2 vsg cap_cmim w=30u l=29.2u
.ends tarq_core3

* channel top level around the copy
XBIAS vdd 0 iptat trim3 trim2 trim1 trim0 tarq_bias
XVSG vdd 0 iptat vsg vsg tarq_vsg
XCORE vdd 0 iptat vin vsg v1 v2 tarq_core3
XBUF vdd 0 iptat v1 vout vout tarq_buf
XDA3 0 trim3 dantenna l=0.78u w=0.78u
XDA2 0 trim2 dantenna l=0.78u w=0.78u
XDA1 0 trim1 dantenna l=0.78u w=0.78u
XDA0 0 trim0 dantenna l=0.78u w=0.78u

* 50 mV at 1 kHz, joined at 10 ms by four cycles of 400 mV at 105 Hz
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
