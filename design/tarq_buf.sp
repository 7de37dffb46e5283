* TARQ output buffer
.subckt tarq_buf vdd vss vbp inp fb out

* mirror the tail from vbp
XM9 tail vbp vdd vdd sg13_lv_pmos w=32u l=10u ng=64 $ 64 fingers of the 0.5 um unit leg, 15 nA at code 8

* split the tail across the input pair
XM1 mirror inp tail tail sg13_lv_pmos w=10u l=4u ng=2 $ 40 um2 for 1/f noise, W/L 2.5 keeps it in weak inversion
XM2 out fb tail tail sg13_lv_pmos w=10u l=4u ng=2

* load the pair with a mirror
* Each side is a self-cascode because a plain long lv NMOS gains over 20 % in
* current from the diode voltage to the output voltage (halo DIBL).
XM3 mirror mirror cascode1 vss sg13_lv_nmos w=10u l=1u ng=1 $ W/L 430 times the stack below, keeps the stack saturated
XM5 cascode1 mirror stack1 vss sg13_lv_nmos w=0.7u l=10u ng=1 $ 21 um2 stack of three sets the current and the 1/f noise
XM7 stack1 mirror stack3 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM10 stack3 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1
XM4 out mirror cascode2 vss sg13_lv_nmos w=10u l=1u ng=1
XM6 cascode2 mirror stack2 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM8 stack2 mirror stack4 vss sg13_lv_nmos w=0.7u l=10u ng=1
XM11 stack4 mirror vss vss sg13_lv_nmos w=0.7u l=10u ng=1

.ends tarq_buf
