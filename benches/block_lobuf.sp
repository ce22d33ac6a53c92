* petfold_lobuf on its own: gate swing and vlodc into the core's switch gates, lo running, rf at rest
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include cells/petfold_biasn.spice
.include cells/petfold_biasp.spice
.include cells/petfold_core.spice
.include cells/petfold_gm.spice
.include cells/petfold_quad.spice

* the buffer on its own supply source, so that its idle current is read alone
vdd vdd 0 {vdd}
vlo vddlo 0 {vdd}
xdut vddlo 0 lop lon logp logn vbn vbp en pd petfold_lobuf

* generators and core as in cells/petfold.spice, with its wire-load estimates on the gate lines and bias
xbiasn vdd 0 en pd vbn petfold_biasn
xbiasp vdd 0 en pd vbp petfold_biasp
xcore vdd 0 rfp rfn vbn vbp logp logn outp outn v1p v1n petfold_core
cwlogp logp 0 30f
cwlogn logn 0 30f
cwvbn vbn 0 50f
cwvbp vbp 0 50f

* normal operation, static pins through 1 kohm
ren envolt en 1k
rpd pdvolt pd 1k
ven envolt 0 {vdd}
vpd pdvolt 0 0

.control
set num_threads=1
save v(logp) v(logn) v(xdut.vlodc) i(vlo)
tran 5p 30n 19n 5p

meas tran logpmax max v(logp) from=20n to=30n
meas tran logpmin min v(logp) from=20n to=30n
meas tran lognmax max v(logn) from=20n to=30n
meas tran lognmin min v(logn) from=20n to=30n
meas tran vlodc avg v(xdut.vlodc) from=20n to=30n
meas tran isupply avg i(vlo) from=20n to=30n
let swingp = logpmax - logpmin
let swingn = lognmax - lognmin
let idd = -isupply*1000

echo "gate_pp_v = $&swingp"
echo "gate_pp_v = $&swingn"
echo "vlodc_v = $&vlodc"
echo "idd_ma = $&idd"
.endc
.end
