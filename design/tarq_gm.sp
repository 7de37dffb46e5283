* TARQ transconductor

.subckt tarq_gm well vss inp inn out sp sn

* steer the tail currents
* Two fingers of 2 um each, drawn A B B A with the diffusors.
XM1 d1 inp sp well sg13_lv_pmos w=4u l=5u ng=2 $ 20 um2 for offset, W/L 0.8 keeps tail headroom at slow_cold
XM2 out inn sn well sg13_lv_pmos w=4u l=5u ng=2 $ 20 um2 for offset, W/L 0.8 keeps tail headroom at slow_cold

* degenerate the pair
* The diffusors must stay at exactly half the W/L of M1 and share its well, because that ratio cancels the cubic term.
XM3 sp inp sn well sg13_lv_pmos w=2u l=5u ng=1 $ half of M1
XM4 sp inn sn well sg13_lv_pmos w=2u l=5u ng=1 $ half of M1

* end the pair row
* Both dummies have every terminal on well, so LVS drops them as shorted devices.
XMD1 well well well well sg13_lv_pmos w=2u l=5u ng=1 $ as a diffusor, so the end devices see the same neighbour as the inner ones
XMD2 well well well well sg13_lv_pmos w=2u l=5u ng=1 $ as a diffusor

* cascode the mirror
* The stacks alone carried 4.7 % more current at the output (held at vsg) than at the diode (0.16 V),
* an offset of 2.0 mV at tt and 7.6 mV at fast_hot (small size). M10 holds d8 at the voltage of d7 instead.
* M10 is three times longer than M9 because M9 leaves saturation at ff and 70 C, where d7 sits at 80 mV.
XM9 d1 d1 d7 vss sg13_lv_nmos w=0.35u l=1u ng=1 $ small gate area keeps the d1 pole well above the d7 pole
XM10 out d1 d8 vss sg13_lv_nmos w=0.35u l=3u ng=1

* mirror the M1 current
XM7a d7 d7 n7a vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8
XM7b n7a d7 n7b vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8
XM7c n7b d7 vss vss sg13_lv_nmos w=0.35u l=10u ng=1 $ same stack as M8

* return it to the output
* The narrow 30 um stack meets the 10 um2 floor with the least gate capacitance, which holds the mirror pole above 100 kHz.
XM8a d8 d7 n8a vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack
XM8b n8a d7 n8b vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack
XM8c n8b d7 vss vss sg13_lv_nmos w=0.35u l=10u ng=1 $ 10.5 um2 in the stack

.ends tarq_gm
