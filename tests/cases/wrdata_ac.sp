wrdata reader case
V1 a 0 dc 0 ac 1 sin(0 1 1k)
R1 a b 1k
C1 b 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 2 100 1k
wrdata wrdata_ac.txt v(b) v(a)
.endc
.end
