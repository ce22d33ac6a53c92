* petfold_lobuf on its own: gate swing, duty and vlodc into the core's switch gates, lo running, rf at rest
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

* share of each lo period that a gate line spends above vlodc, from its first rise after 20 ns; the
* crossings are preset to zero, so a line that never crosses prints no duty
let prise1 = 0
let prise9 = 0
let pfall1 = 0
let pfall2 = 0
let nrise1 = 0
let nrise9 = 0
let nfall1 = 0
let nfall2 = 0
meas tran prise1 when v(logp)=v(xdut.vlodc) rise=1 from=20n
meas tran prise9 when v(logp)=v(xdut.vlodc) rise=9 from=20n
meas tran pfall1 when v(logp)=v(xdut.vlodc) fall=1 from=20n
meas tran pfall2 when v(logp)=v(xdut.vlodc) fall=2 from=20n
meas tran nrise1 when v(logn)=v(xdut.vlodc) rise=1 from=20n
meas tran nrise9 when v(logn)=v(xdut.vlodc) rise=9 from=20n
meas tran nfall1 when v(logn)=v(xdut.vlodc) fall=1 from=20n
meas tran nfall2 when v(logn)=v(xdut.vlodc) fall=2 from=20n
let highp = pfall1 - prise1
if highp < 0
  let highp = pfall2 - prise1
end
let highn = nfall1 - nrise1
if highn < 0
  let highn = nfall2 - nrise1
end

echo "gate_pp_v = $&swingp"
echo "gate_pp_v = $&swingn"
if prise9 > prise1 and highp > 0
  let dutyp = highp/((prise9 - prise1)/8)
  echo "gate_duty = $&dutyp"
end
if nrise9 > nrise1 and highn > 0
  let dutyn = highn/((nrise9 - nrise1)/8)
  echo "gate_duty = $&dutyn"
end
echo "vlodc_v = $&vlodc"
echo "idd_ma = $&idd"
.endc
.end
