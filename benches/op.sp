* petfold operating point with the LO running
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc
.include benches/supply.inc

* copies of the replica's start-up injector and mirror diode, sized as in cells/petfold_lobuf.spice
* They run at the voltages of the LO buffer's own det and top nodes, because the extracted block
* splits and renames its devices and a current probe inside it would not survive extraction.
* Their supplies are copies too, so idd stays the mixer's own.
* Each copy draws its own mismatch, so under the seeds the injector current follows det, which
* dominates it, but not the injector's own threshold.
einjg injg 0 xdut.xlobuf.det 0 1
einjd injtop 0 xdut.xlobuf.top 0 1
vinj injtop injd 0
xinj injd injg 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
emirror mirtop 0 xdut.xlobuf.top 0 1
esupply mirsupply 0 vdd 0 1
vmirror mirsupply mirsource 0
xmirror mirtop mirtop mirsource mirsource sky130_fd_pr__pfet_01v8_lvt l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.control
set num_threads=1
save v(xdut.v1p) v(xdut.v1n) v(xdut.xlobuf.vlodc) i(vdd) i(vinj) i(vmirror) v(xdut.outp) v(xdut.outn) v(xdut.logp) v(xdut.logn) v(vdd)
tran 5p 30n 19n 5p

meas tran v1p avg v(xdut.v1p) from=20n to=30n
meas tran v1n avg v(xdut.v1n) from=20n to=30n
meas tran v1pmin min v(xdut.v1p) from=20n to=30n
meas tran v1nmin min v(xdut.v1n) from=20n to=30n
meas tran vlodc avg v(xdut.xlobuf.vlodc) from=20n to=30n
meas tran isupply avg i(vdd) from=20n to=30n
let idd = -isupply*1000
meas tran iinj avg i(vinj) from=20n to=30n
meas tran imirror avg i(vmirror) from=20n to=30n
let injector = abs(iinj)*1e6
let mirror = abs(imirror)*1e6
let injectorpct = 100*abs(iinj)/abs(imirror)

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
echo "injector_ua = $&injector"
echo "mirror_ua = $&mirror"
echo "injector_pct = $&injectorpct"

let logp = v(xdut.logp)
let logn = v(xdut.logn)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata quad.txt outp outn logp logn supply
.endc
.end
