* TARQ transconductor tails

.subckt tarq_tails vdd vbp s1p s1n s2p s2n s3p s3n s4p s4n

* bias the transconductor tails
* Each side is drawn as 0.5 um by 10 um fingers, the bias diode's own leg, spread over a
* 12 by 6 array so that its p and n sides share their centroid and mean square distance.
* LVS merges the fingers of a side into the one device below.
XT1P s1p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6 $ small size, six fingers
XT1N s1n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT2P s2p vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=12 $ large size, twice the small
XT2N s2n vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=12
XT3P s3p vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=12
XT3N s3n vbp vdd vdd sg13_lv_pmos w=6u l=10u ng=12
XT4P s4p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT4N s4n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6

* ring the array with dummies
* The 40 fingers of the ring have every terminal on vdd, so LVS drops them.
XD vdd vdd vdd vdd sg13_lv_pmos w=20u l=10u ng=40 $ 14 by 8 ring less its 12 by 6 inside

.ends tarq_tails
