* petfold operating point with the LO running
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc
.include benches/supply.inc

.control
set num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.xlobuf.vloh) i(vdd) v(xdut.outp) v(xdut.outn) v(xdut.logp) v(xdut.logn) v(vdd)
tran 5p 30n 19n 5p

meas tran v1p avg v(xdut.v1p) from=20n to=30n
meas tran v1n avg v(xdut.v1n) from=20n to=30n
meas tran vloh avg v(xdut.xlobuf.vloh) from=20n to=30n
meas tran isupply avg i(vdd) from=20n to=30n
let idd = -isupply*1000
echo "v1_v = $&v1p"
echo "v1_v = $&v1n"
echo "vloh_v = $&vloh"
echo "idd_ma = $&idd"

let outp = v(xdut.outp)
let outn = v(xdut.outn)
let logp = v(xdut.logp)
let logn = v(xdut.logn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata quad.txt outp outn logp logn supply
.endc
.end
