* petfold operating point with the LO running
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc
.include benches/supply.inc

.control
set num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.xlobuf.vlodc) i(vdd) v(xdut.outp) v(xdut.outn) v(xdut.logp) v(xdut.logn) v(vdd)
tran 5p 30n 19n 5p

meas tran v1p avg v(xdut.v1p) from=20n to=30n
meas tran v1n avg v(xdut.v1n) from=20n to=30n
meas tran v1pmin min v(xdut.v1p) from=20n to=30n
meas tran v1nmin min v(xdut.v1n) from=20n to=30n
meas tran vlodc avg v(xdut.xlobuf.vlodc) from=20n to=30n
meas tran isupply avg i(vdd) from=20n to=30n
let idd = -isupply*1000

* headroom is the lower output less the higher V1 at each instant, so it never reads above the
* drain-source voltage of whichever switch is on
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let outlow = outp - (outp gt outn)*(outp - outn)
let v1high = v(xdut.v1p) + (v(xdut.v1n) gt v(xdut.v1p))*(v(xdut.v1n) - v(xdut.v1p))
let room = outlow - v1high
meas tran headroom min room from=20n to=30n

echo "v1_v = $&v1p"
echo "v1_v = $&v1n"
echo "v1_min_v = $&v1pmin"
echo "v1_min_v = $&v1nmin"
echo "headroom_v = $&headroom"
echo "vlodc_v = $&vlodc"
echo "idd_ma = $&idd"

let logp = v(xdut.logp)
let logn = v(xdut.logn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata quad.txt outp outn logp logn supply
.endc
.end
