* TARQ filter core

.include tarq_gm.sp
.include tarq_tails.sp

.subckt tarq_core vdd vss vbp vin vsg v1 v2

* drive v1 from the input
XG1 well vss vin vsg v1 s1p s1n tarq_gm

* damp v1
XG4 well vss vsg v1 v1 s4p s4n tarq_gm

* feed v2 back to v1
XG3 well vss vsg v2 v1 s3p s3n tarq_gm

* integrate v1 onto v2
XG2 well vss v1 vsg v2 s2p s2n tarq_gm

* bias the pairs
XTAILS vdd vbp s1p s1n s2p s2n s3p s3n s4p s4n tarq_tails

* filter the pair wells
* The pair and diffusor wells sit on well, a filtered copy of vdd, because supply ripple on a
* well on vdd reaches v1 and v2 through the gate-to-well capacitance of the pairs.
* XMD lifts the well to within a threshold of vdd during the supply ramp. Without it the well
* took 20 ms at slow_cold to follow XMW, and the pair sources forward-biased it by 0.54 V.
XMW well vbp vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ one tail finger of 0.24 nA, over twice the well leakage at fast_hot, about 100 MOhm near zero drop
XMD well well vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 $ same finger, 4 pA at rest at fast_hot and 18 nA at 0.4 V below vdd at tt
XCWa well vss cap_cmim w=30u l=30u $ three units make 4 pF, corner near 400 Hz
XCWb well vss cap_cmim w=30u l=30u
XCWc well vss cap_cmim w=30u l=30u

* hold v1 on C1
XC1a v1 vsg cap_cmim w=30u l=27.7u $ eight units of 30u x 27.7u make 10.0 pF
XC1b v1 vsg cap_cmim w=30u l=27.7u
XC1c v1 vsg cap_cmim w=30u l=27.7u
XC1d v1 vsg cap_cmim w=30u l=27.7u
XC1e v1 vsg cap_cmim w=30u l=27.7u
XC1f v1 vsg cap_cmim w=30u l=27.7u
XC1g v1 vsg cap_cmim w=30u l=27.7u
XC1h v1 vsg cap_cmim w=30u l=27.7u

* hold v2 on C2
* C2's units are 5 % taller than C1's. With equal units the extracted core gave a
* nominal Q of 2.04 at tt, because the output follower's gate and the wiring load v1.
* Growing C2 rather than shrinking C1 keeps the output noise under 120 uV at tt.
XC2a v2 vsg cap_cmim w=30u l=29.2u $ eight units make 10.5 pF
XC2b v2 vsg cap_cmim w=30u l=29.2u
XC2c v2 vsg cap_cmim w=30u l=29.2u
XC2d v2 vsg cap_cmim w=30u l=29.2u
XC2e v2 vsg cap_cmim w=30u l=29.2u
XC2f v2 vsg cap_cmim w=30u l=29.2u
XC2g v2 vsg cap_cmim w=30u l=29.2u
XC2h v2 vsg cap_cmim w=30u l=29.2u

* protect the gates on vsg
XDA vss vsg dantenna w=0.78u l=0.78u $ where the parent joins vsg, n+ in the substrate stays reverse-biased

.ends tarq_core
