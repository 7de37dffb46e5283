* TARQ signal ground
.subckt tarq_vsg vdd vss vbp vsg fb

* divide the supply to 0.4 vdd
XR1 vdd upper vss rhigh w=0.5u l=250u b=21 $ about 18 MOhm a segment, 13 nA through five at 1.2 V
XR2 upper middle vss rhigh w=0.5u l=250u b=21
XR3 middle tap vss rhigh w=0.5u l=250u b=21
XR4 tap lower vss rhigh w=0.5u l=250u b=21
XR5 lower vss vss rhigh w=0.5u l=250u b=21

* filter the tap
* The tap sees about 22 MOhm, so the filter's corner is near 100 Hz at tt. A thin-oxide
* gate of this size would leak through the divider, and the MIM has no leakage path.
XCF tap vss cap_cmim w=26.5u l=30u m=61 $ 61 units, 48,500 um2 and 73 pF over the whole block

* mirror the first-stage tail from vbp
XM9 tail vbp vdd vdd sg13_lv_pmos w=16u l=10u ng=32 $ 32 fingers of the 0.5 um unit leg, 8 nA at code 8, half of the second stage

* split the tail across the input pair
* The feedback drives the diode side, so the first stage is non-inverting and the
* inverting second stage closes a negative loop.
XM1 diode fb tail tail sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for offset and 1/f noise, W/L 2.5 keeps it in weak inversion
XM2 x tap tail tail sg13_lv_pmos w=10u l=4u ng=2

* load the pair with a mirror
* Each side is a self-cascode because a plain long lv NMOS gains over 20 % in
* current from the diode voltage to the output voltage (halo DIBL).
XM3 diode diode cascode1 vss sg13_lv_nmos w=6.4u l=1u ng=1 $ W/L 256 times the stack below, keeps it saturated
XM5a cascode1 diode stack1a vss sg13_lv_nmos w=1u l=10u ng=1 $ 40 um2 stack of four sets the offset, above the 10 um2 floor
XM5b stack1a diode stack1b vss sg13_lv_nmos w=1u l=10u ng=1
XM5c stack1b diode stack1c vss sg13_lv_nmos w=1u l=10u ng=1
XM5d stack1c diode vss vss sg13_lv_nmos w=1u l=10u ng=1
XM4 x diode cascode2 vss sg13_lv_nmos w=6.4u l=1u ng=1
XM6a cascode2 diode stack2a vss sg13_lv_nmos w=1u l=10u ng=1
XM6b stack2a diode stack2b vss sg13_lv_nmos w=1u l=10u ng=1
XM6c stack2b diode stack2c vss sg13_lv_nmos w=1u l=10u ng=1
XM6d stack2c diode vss vss sg13_lv_nmos w=1u l=10u ng=1

* source the second stage from vbp
XM12 vsg vbp vdd vdd sg13_lv_pmos w=32u l=10u ng=64 $ 64 unit legs, 15 nA at code 8, three times the core's 5 nA under stress

* sink the second stage
* The sink runs at four times a mirror side's current density, so x rests at the diode
* voltage and the systematic offset stays small. It is one unit of the mirror's stack,
* which has four times the stack's W/L. Four whole stacks would put 160 um2 of gate on x,
* and their pole with the nulling resistor took 15 degrees off the phase margin.
XM13 vsg x sink1 vss sg13_lv_nmos w=25.6u l=1u ng=4 $ four times the mirror's 6.4 um device
XM14 sink1 x vss vss sg13_lv_nmos w=1u l=10u ng=1 $ one mirror unit, 10 um2 of gate on x

* compensate across the second stage
* The first stage runs at half the second stage's current with a smaller Miller
* capacitance, so gm1 (Rz - 1/gm2) stays below one at code 15 and slow_cold, where
* rhigh is highest, and the loop gain crosses unity once. The loop gain at 1 kHz is
* kept, because it sets the ripple on vsg.
XRZ x zero vss rhigh w=0.5u l=250u b=7 $ about 5.9 MOhm, 2 / gm2 at fast_hot, near 4 / gm2 at slow_cold
XCCa zero vsg cap_cmim w=20.4u l=20.4u $ two 0.62 pF units, top plates away from the output
XCCb zero vsg cap_cmim w=20.4u l=20.4u

.ends tarq_vsg
