# Test cases

These inputs of the measurement tests were made here.

| File | Made by |
|---|---|
| wrdata_ac.txt | `ngspice -b wrdata_ac.sp` (an RC low-pass, written with wr_singlescale and wr_vecnames) |
| wrdata_garbled.txt | wrdata_ac.txt with one digit replaced by a letter |
| wrdata_short.txt | the first two lines of wrdata_ac.txt |
| noise_small.raw | `ngspice -b noise_small.sp` with the kit's OSDI models loaded by .spiceinit (one sg13_lv_pmos and one rhigh, ASCII raw file of the noise1 plot) |
| noise_garbled.raw | noise_small.raw with one value garbled |
| noise_truncated.raw | the first 60 lines of noise_small.raw |
