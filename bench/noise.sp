TARQ output noise
.include $ROOT/bench/fixture.sp
.param code=8
Xdut vdd 0 vin vout vsg iptat trim3 trim2 trim1 trim0 tarq
Vdd vdd 0 {vdd}
Vsrc src vsg dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* measure the gain in the same run
ac dec 100 50 20k
let h = v(vout) - v(vsg)
wrdata ac.txt h

* keep one summary a point for the device shares
noise v(vout,vsg) Vsrc dec 40 100 10k 1
setplot noise1
set filetype=ascii
write noise.raw
setplot noise2
let total = onoise_total * 1e6
echo "ngspice integrates $&total uV rms at the output"
.endc
.end
