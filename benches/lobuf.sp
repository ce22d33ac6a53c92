* petfold supply current by block, LO running and RF silent
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc

* blocks instanced one by one, each on its own supply source, so the LO buffer is measured with
* the quad gates as its load
vgen vddgen 0 {vdd}
vlo vddlo 0 {vdd}
vcore vddcore 0 {vdd}
vif vddif 0 {vdd}
ren envolt en 1k
rpd pdvolt pd 1k
ven envolt 0 {vdd}
vpd pdvolt 0 0
xbiasn vddgen 0 en pd vbn petfold_biasn
xbiasp vddgen 0 en pd vbp petfold_biasp
xlobuf vddlo 0 lop lon logp logn vbn vbp en pd petfold_lobuf
xcore vddcore 0 rfp rfn vbn vbp logp logn outp outn v1p v1n petfold_core
xifbuf vddif 0 outp outn ifp ifn vbn en pd petfold_ifbuf
rload ifp ifn 1k
cloadp ifp 0 2p
cloadn ifn 0 2p

* wire-load estimates between the blocks, as in cells/petfold.spice
cwrfp rfp 0 40f
cwrfn rfn 0 40f
cwlogp logp 0 30f
cwlogn logn 0 30f
cwoutp outp 0 25f
cwoutn outn 0 25f
cwifp ifp 0 20f
cwifn ifn 0 20f
cwvbn vbn 0 50f
cwvbp vbp 0 50f

.control
set num_threads=1
save i(vgen) i(vlo) i(vcore) i(vif)
tran 5p 30n 19n 5p

meas tran igen avg i(vgen) from=20n to=30n
meas tran ilo avg i(vlo) from=20n to=30n
meas tran icore avg i(vcore) from=20n to=30n
meas tran iif avg i(vif) from=20n to=30n
let generators = -igen*1000
let lobuf = -ilo*1000
let core = -icore*1000
let ifbuf = -iif*1000
let blocks = generators + lobuf + core + ifbuf
echo "lobuf_ma = $&lobuf"
echo "core_ma = $&core"
echo "ifbuf_ma = $&ifbuf"
echo "generators_ma = $&generators"
echo "blocks_ma = $&blocks"
.endc
.end
