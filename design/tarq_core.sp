* TARQ filter core

.include tarq_gm.sp
.include tarq_tails.sp

.subckt tarq_core vdd vss vbp vin vsg v1 v2

* drive v1 from the input
XG1 vdd vss vin vsg v1 s1p s1n tarq_gm

* damp v1
XG4 vdd vss vsg v1 v1 s4p s4n tarq_gm

* feed v2 back to v1
XG3 vdd vss vsg v2 v1 s3p s3n tarq_gm

* integrate v1 onto v2
XG2 vdd vss v1 vsg v2 s2p s2n tarq_gm

* bias the pairs
XTAILS vdd vbp s1p s1n s2p s2n s3p s3n s4p s4n tarq_tails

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

.ends tarq_core
