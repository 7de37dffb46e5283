* TARQ bias reference

.include tarq_trim_leg.sp
.include tarq_trim_switch.sp

.subckt tarq_bias vdd vss vbp trim3 trim2 trim1 trim0

* vss carries no device because the trim switches need no inverter.

* tie fixed legs as diodes
* Forty fixed legs put the nominal top step at 2.5 %. With 34, mismatch between the
* trim groups lifted a step over 3 % in most samples of one array.
XLF0 vdd vbp vbp tarq_trim_leg
XLF1 vdd vbp vbp tarq_trim_leg
XLF2 vdd vbp vbp tarq_trim_leg
XLF3 vdd vbp vbp tarq_trim_leg
XLF4 vdd vbp vbp tarq_trim_leg
XLF5 vdd vbp vbp tarq_trim_leg
XLF6 vdd vbp vbp tarq_trim_leg
XLF7 vdd vbp vbp tarq_trim_leg
XLF8 vdd vbp vbp tarq_trim_leg
XLF9 vdd vbp vbp tarq_trim_leg
XLF10 vdd vbp vbp tarq_trim_leg
XLF11 vdd vbp vbp tarq_trim_leg
XLF12 vdd vbp vbp tarq_trim_leg
XLF13 vdd vbp vbp tarq_trim_leg
XLF14 vdd vbp vbp tarq_trim_leg
XLF15 vdd vbp vbp tarq_trim_leg
XLF16 vdd vbp vbp tarq_trim_leg
XLF17 vdd vbp vbp tarq_trim_leg
XLF18 vdd vbp vbp tarq_trim_leg
XLF19 vdd vbp vbp tarq_trim_leg
XLF20 vdd vbp vbp tarq_trim_leg
XLF21 vdd vbp vbp tarq_trim_leg
XLF22 vdd vbp vbp tarq_trim_leg
XLF23 vdd vbp vbp tarq_trim_leg
XLF24 vdd vbp vbp tarq_trim_leg
XLF25 vdd vbp vbp tarq_trim_leg
XLF26 vdd vbp vbp tarq_trim_leg
XLF27 vdd vbp vbp tarq_trim_leg
XLF28 vdd vbp vbp tarq_trim_leg
XLF29 vdd vbp vbp tarq_trim_leg
XLF30 vdd vbp vbp tarq_trim_leg
XLF31 vdd vbp vbp tarq_trim_leg
XLF32 vdd vbp vbp tarq_trim_leg
XLF33 vdd vbp vbp tarq_trim_leg
XLF34 vdd vbp vbp tarq_trim_leg
XLF35 vdd vbp vbp tarq_trim_leg
XLF36 vdd vbp vbp tarq_trim_leg
XLF37 vdd vbp vbp tarq_trim_leg
XLF38 vdd vbp vbp tarq_trim_leg
XLF39 vdd vbp vbp tarq_trim_leg

* Each group is switched in its drains, not its gates. A leg with its gate at vdd still
* leaks a few percent of its on current at ff and 70 C, where vbp is only 0.13 V below vdd.

* switch trim group 0, one leg
XS0 vdd vbp trim0 legs0 tarq_trim_switch
XL0_0 vdd legs0 vbp tarq_trim_leg

* switch trim group 1, two legs
XS1 vdd vbp trim1 legs1 tarq_trim_switch
XL1_0 vdd legs1 vbp tarq_trim_leg
XL1_1 vdd legs1 vbp tarq_trim_leg

* switch trim group 2, four legs
XS2 vdd vbp trim2 legs2 tarq_trim_switch
XL2_0 vdd legs2 vbp tarq_trim_leg
XL2_1 vdd legs2 vbp tarq_trim_leg
XL2_2 vdd legs2 vbp tarq_trim_leg
XL2_3 vdd legs2 vbp tarq_trim_leg

* switch trim group 3, eight legs
XS3 vdd vbp trim3 legs3 tarq_trim_switch
XL3_0 vdd legs3 vbp tarq_trim_leg
XL3_1 vdd legs3 vbp tarq_trim_leg
XL3_2 vdd legs3 vbp tarq_trim_leg
XL3_3 vdd legs3 vbp tarq_trim_leg
XL3_4 vdd legs3 vbp tarq_trim_leg
XL3_5 vdd legs3 vbp tarq_trim_leg
XL3_6 vdd legs3 vbp tarq_trim_leg
XL3_7 vdd legs3 vbp tarq_trim_leg

.ends tarq_bias
