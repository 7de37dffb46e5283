* TARQ output buffer
.subckt tarq_buf vdd vss vbp inp fb out

* mirror the tail from vbp
XM9 tail vbp vdd vdd sg13_lv_pmos w=32u l=10u ng=64 $ 64 fingers of the 0.5 um unit leg, 15 nA at code 8

* split the tail across the input pair
* The pair has a well of its own on the tail. With the well on vdd, its gate-to-well
* capacitance (about 144 fF) put more supply ripple into v1 than the whole core did.
XM1 mirror inp tail tail sg13_lv_pmos w=20u l=4u ng=4 $ 80 um2 for 1/f noise, W/L 5 keeps it in weak inversion
XM2 out fb tail tail sg13_lv_pmos w=20u l=4u ng=4

* end the pair row with dummies on the tail
XD1 tail tail tail tail sg13_lv_pmos w=10u l=4u ng=2
XD2 tail tail tail tail sg13_lv_pmos w=10u l=4u ng=2

* load the pair with a mirror
* Each side is a self-cascode because a plain long lv NMOS gains over 20 % in
* current from the diode voltage to the output voltage (halo DIBL).
XM3 mirror mirror cascode1 vss sg13_lv_nmos w=10u l=1u ng=1 $ W/L 430 times the stack below, keeps the stack saturated
XM5 cascode1 mirror stack1 vss sg13_lv_nmos w=0.7u l=10u ng=1 $ 21 um2 stack of three sets the current and the 1/f noise
XM7 stack1 mirror stack3 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM10 stack3 mirror degen1 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM4 out mirror cascode2 vss sg13_lv_nmos w=10u l=1u ng=1
XM6 cascode2 mirror stack2 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM8 stack2 mirror stack4 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM11 stack4 mirror degen2 vss sg13_lv_nmos w=0.7u l=10u ng=1

* degenerate the mirror
* A weak-inversion mirror adds the full shot noise of its current. The drop across
* each resistor must still leave XM4 saturated at the bottom of a 100 mV output swing
* at slow_cold, so it cannot grow much further.
XR1 degen1 vss vss rhigh w=0.5u l=250u b=11 $ about 9.7 MOhm, 76 mV at tt more than halves the mirror's noise
XR2 degen2 vss vss rhigh w=0.5u l=250u b=11

.ends tarq_buf
