* TARQ transconductor

.subckt tarq_gm vdd vss inp inn out sp sn

* steer the tail currents
XM1 d1 inp sp vdd sg13_lv_pmos w=4u l=5u ng=1 $ 20 um2 for offset, W/L 0.8 keeps tail headroom at slow_cold
XM2 out inn sn vdd sg13_lv_pmos w=4u l=5u ng=1 $ 20 um2 for offset, W/L 0.8 keeps tail headroom at slow_cold

* degenerate the pair
* The diffusors must stay at exactly half the W/L of M1 and share its well, because that ratio cancels the cubic term.
XM3 sp inp sn vdd sg13_lv_pmos w=2u l=5u ng=1 $ half of M1
XM4 sp inn sn vdd sg13_lv_pmos w=2u l=5u ng=1 $ half of M1

* mirror the M1 current
XM7a d1 d1 n7a vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8
XM7b n7a d1 n7b vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8
XM7c n7b d1 vss vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8

* return it to the output
* The 30 um stack is needed for 45 dB of DC gain, and the narrow width holds the d1 pole above 100 kHz.
XM8a out d1 n8a vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack
XM8b n8a d1 n8b vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack
XM8c n8b d1 vss vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack

.ends tarq_gm
