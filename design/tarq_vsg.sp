* TARQ signal ground
.subckt tarq_vsg vdd vss vbp vsg fb

* divide the supply to 0.4 vdd
XR1 vdd upper vss rhigh w=0.5u l=250u b=21 $ about 18 MOhm a segment, 13 nA through five at 1.2 V
XR2 upper middle vss rhigh w=0.5u l=250u b=21
XR3 middle tap vss rhigh w=0.5u l=250u b=21
XR4 tap lower vss rhigh w=0.5u l=250u b=21
XR5 lower vss vss rhigh w=0.5u l=250u b=21

* mirror the first-stage tail from vbp
XM9 tail vbp vdd vdd sg13_lv_pmos w=25.5u l=10u ng=51 $ 51 fingers of the 0.5 um unit leg, 12 nA at code 8, gm1 below gm2

* split the tail across the input pair
* The feedback drives the diode side, so the first stage is non-inverting and the
* inverting second stage closes a negative loop.
XM1 diode fb tail tail sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for offset and 1/f noise, W/L 2.5 keeps it in weak inversion
XM2 x tap tail tail sg13_lv_pmos w=10u l=4u ng=2

* load the pair with a mirror
* Each side is a self-cascode because a plain long lv NMOS gains over 20 % in
* current from the diode voltage to the output voltage (halo DIBL).
XM3 diode diode cascode1 vss sg13_lv_nmos w=10u l=1u ng=1 $ W/L 430 times the stack below, keeps the stack saturated
XM5 cascode1 diode stack1 vss sg13_lv_nmos w=0.7u l=10u ng=1 $ 21 um2 stack of three sets the current
XM7 stack1 diode stack3 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM10 stack3 diode vss vss sg13_lv_nmos w=0.7u l=10u ng=1
XM4 x diode cascode2 vss sg13_lv_nmos w=10u l=1u ng=1
XM6 cascode2 diode stack2 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM8 stack2 diode stack4 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM11 stack4 diode vss vss sg13_lv_nmos w=0.7u l=10u ng=1

* source the second stage from vbp
XM12 vsg vbp vdd vdd sg13_lv_pmos w=32u l=10u ng=64 $ 64 unit legs, 15 nA at code 8, three times the core's 5 nA under stress

* sink the second stage
* The stage copies the mirror diode at its own current density, so x rests at the
* diode voltage and the systematic offset stays small.
XM13 vsg x sink1 vss sg13_lv_nmos w=25u l=1u ng=3 $ 2.5 times the diode composite for 15 nA
XM14 sink1 x sink2 vss sg13_lv_nmos w=1.75u l=10u ng=1
XM15 sink2 x sink3 vss sg13_lv_nmos w=1.75u l=10u ng=1
XM16 sink3 x vss vss sg13_lv_nmos w=1.75u l=10u ng=1

* compensate across the second stage
* The nulling resistor sits at 1.6 / gm2 at tt and near 1 / gm2 at fast_hot, where
* rhigh is lowest. More resistance lifts the loop gain back towards unity past the
* zero at slow_cold, so do not lengthen it.
XRZ x zero vss rhigh w=0.5u l=250u b=7 $ about 5.9 MOhm
XCCa zero vsg cap_cmim w=25.8u l=25.8u $ two 1 pF units, top plates away from the output
XCCb zero vsg cap_cmim w=25.8u l=25.8u

.ends tarq_vsg
