* petfold double-sideband noise figure, an estimate from .noise with the switches held
.param vemf=0 lohigh=1.253 lolow=0.689
.include benches/match.inc

* blocks instanced one by one, because the lo buffer cannot hold the switches still
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
xbiasn vdd 0 en pd vbn petfold_biasn
xbiasp vdd 0 en pd vbp petfold_biasp
xcore vdd 0 rfp rfn vbn vbp logp logn outp outn v1p v1n petfold_core
xifbuf vdd 0 outp outn ifp ifn vbn en pd petfold_ifbuf
rload ifp ifn 1k
cloadp ifp 0 2p
cloadn ifn 0 2p

* gate levels of the running LO at tt, Vlodc (0.971 V) plus and minus the gate amplitude (0.282 V),
* from the op bench on the schematic
vhigh logp 0 {lohigh}
vlow logn 0 {lolow}

* test current into the quad outputs, for the transfer through the IF filter and buffer
itest outn outp dc 0 ac 0

.control
set num_threads=1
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
