* petfold double-sideband noise figure, an estimate from .noise with the switches held
.param vemf=0 loamp=1
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc
.include benches/supply.inc

* gate-line holds
* The holds are open for a first transient with the LO running, which gives this corner's Vlodc
* and gate amplitude. They are then set to Vlodc plus and minus that amplitude and closed through
* 1 mohm, so .noise sees the switches as they sit at the LO's peaks.
vhigh holdp 0 dc 0
vlow holdn 0 dc 0
rholdp holdp xdut.logp 1e12
rholdn holdn xdut.logn 1e12

* test current into the quad outputs, for the transfer through the IF filter and buffer
itest xdut.outn xdut.outp dc 0 ac 0

.control
set num_threads=1
save v(xdut.xlobuf.vlodc) v(xdut.logp) v(xdut.logn)
tran 5p 30n 19n 5p
meas tran vlodc avg v(xdut.xlobuf.vlodc) from=20n to=30n
let gates = v(xdut.logp) - v(xdut.logn)
meas tran gatemax max gates from=20n to=30n
meas tran gatemin min gates from=20n to=30n
let amplitude = (gatemax - gatemin)/4
let lohigh = vlodc + amplitude
let lolow = vlodc - amplitude
echo "vlodc_v = $&vlodc"
echo "gate_amplitude_v = $&amplitude"
alter @vhigh[dc] = $&lohigh
alter @vlow[dc] = $&lolow
alter rholdp = 1e-3
alter rholdn = 1e-3
destroy all
delete all

noise v(ifp,ifn) vrfp lin 1 2.51e9 2.51e9 1
setplot noise1
print all > noise_rf.txt
noise v(ifp,ifn) vrfp lin 1 10e6 10e6 1
setplot noise2
print all > noise_if.txt

alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 2.51e9 2.51e9
let hrf = mag(v(ifp) - v(ifn))
echo "h_rf = $&hrf" > transfer.txt
ac lin 1 10e6 10e6
let hif = mag(v(ifp) - v(ifn))
echo "h_if = $&hif" >> transfer.txt
.endc
.end
