# Test cases

These inputs of the measurement tests were made here.

| File | Made by |
|---|---|
| wrdata_ac.txt | `ngspice -b wrdata_ac.sp` (an RC low-pass, written with wr_singlescale and wr_vecnames) |
| noise_small.raw | `ngspice -b noise_small.sp` with the kit's OSDI models loaded by .spiceinit (one sg13_lv_pmos and one rhigh, ASCII raw file of the noise1 plot) |

The tests make garbled and shortened copies of these files in a temporary folder.
