* TARQ transconductor tails

.subckt tarq_tails vdd vbp s1p s1n s2p s2n s3p s3n s4p s4n

* place the tail array
* Every tail unit is split into two half units of three 0.5 um fingers, listed row by row in the drawn order.
* The array is point-symmetric about its centre, so each side of every transconductor has one centroid.
* Rows end in dummies with every terminal on vdd.

* row 1
XD1 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT1 s2p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT2 s3n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT3 s1p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT4 s2n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT5 s3p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT6 s4p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XD2 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

* row 2
XD3 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT7 s4n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT8 s3p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT9 s2n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT10 s1n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT11 s3n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT12 s2p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XD4 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

* row 3
XD5 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT13 s2p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT14 s3n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT15 s1n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT16 s2n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT17 s3p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT18 s4n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XD6 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

* row 4
XD7 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT19 s4p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT20 s3p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT21 s2n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT22 s1p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT23 s3n vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XT24 s2p vbp vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3
XD8 vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=3

.ends tarq_tails
