* TARQ signal ground
.subckt tarq_vsg vdd vss vbp vsg fb

* divide the supply to 0.4 vdd
XR1 vdd upper vss rhigh w=0.5u l=250u b=21 $ about 18 MOhm a segment, 13 nA through five at 1.2 V
XR2 upper middle vss rhigh w=0.5u l=250u b=21
XR3 middle tap vss rhigh w=0.5u l=250u b=21
XR4 tap lower vss rhigh w=0.5u l=250u b=21
XR5 lower vss vss rhigh w=0.5u l=250u b=21

* mirror the tail from vbp
XM9 tail vbp vdd vdd sg13_lv_pmos w=32u l=10u ng=64 $ 64 fingers of the 0.5 um unit leg, 15 nA at code 8

* split the tail across the input pair
XM1 mirror tap tail tail sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for offset, W/L 2.5 keeps it in weak inversion
XM2 vsg fb tail tail sg13_lv_pmos w=10u l=4u ng=2

* load the pair with a mirror
* Each side is a self-cascode because a plain long lv NMOS gains over 20 % in
* current from the diode voltage to the output voltage (halo DIBL).
XM3 mirror mirror cascode1 vss sg13_lv_nmos w=10u l=1u ng=1 $ W/L 430 times the stack below, keeps the stack saturated
XM5 cascode1 mirror stack1 vss sg13_lv_nmos w=0.7u l=10u ng=1 $ 21 um2 stack of three sets the current
XM7 stack1 mirror stack3 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM10 stack3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1
XM4 vsg mirror cascode2 vss sg13_lv_nmos w=10u l=1u ng=1
XM6 cascode2 mirror stack2 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM8 stack2 mirror stack4 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM11 stack4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1

* hold the output pole
* C1 and C2 end on high-impedance core nodes and above about 160 Hz present no
* capacitive load, which leaves the loop without a dominant pole. This capacitor provides it.
XC1 vsg vss cap_cmim w=36.5u l=36.5u $ 2 pF puts unity gain near 18 kHz, far below the mirror pole

.ends tarq_vsg
