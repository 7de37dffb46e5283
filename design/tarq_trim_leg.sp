* TARQ trim unit leg

.subckt tarq_trim_leg vdd drain gate
XM1 drain gate vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ long channel for mirror matching at 0.23 nA
.ends tarq_trim_leg
