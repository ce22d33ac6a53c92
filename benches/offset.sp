* petfold IF output offset and LO leakage, LO running and RF silent
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc
.include benches/supply.inc

.control
set num_threads=1
save v(ifp) v(ifn) v(emfp) v(emfn) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.logp) v(xdut.logn) v(xdut.v1p) v(xdut.v1n) v(vdd)
tran 10p 30n 19n 10p

meas tran v1p avg v(xdut.v1p) from=20n to=30n
meas tran v1n avg v(xdut.v1n) from=20n to=30n
echo "v1_v = $&v1p"
echo "v1_v = $&v1n"

let ifp = v(ifp)
let ifn = v(ifn)
let lkp = v(emfp) - v(srcp)
let lkn = v(emfn) - v(srcn)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let logp = v(xdut.logp)
let logn = v(xdut.logn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata offset.txt ifp ifn lkp lkn
wrdata quad.txt outp outn logp logn supply
.endc
.end
