* TARQ transconductor tails

.subckt tarq_tails vdd vbp s1p s1n s2p s2n s3p s3n s4p s4n

* place the tail row
* Units are listed in row order, mirrored about the middle. Six fingers of 0.5 um match the reference legs, which puts the centre at 1 kHz at code 8.
XD1 vdd vdd vdd vdd sg13_lv_pmos w=3u l=10u ng=6 $ end dummy
XT1 s2p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT2 s3n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT3 s1p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT4 s2n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT5 s3p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT6 s4p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT7 s4n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT8 s3p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT9 s2n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT10 s1n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT11 s3n vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XT12 s2p vbp vdd vdd sg13_lv_pmos w=3u l=10u ng=6
XD2 vdd vdd vdd vdd sg13_lv_pmos w=3u l=10u ng=6 $ end dummy

.ends tarq_tails
