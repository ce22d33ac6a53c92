* rf source and input match: two 50 ohm halves in antiphase, each with a series coil of q 8
* at 2.51 GHz. vemf is the emf amplitude of each half, set by the deck (0 keeps the network silent).

.param frf=2.51e9
.param lcoil=3.6n
.param rcoil={2*3.14159265*frf*lcoil/8}

* second tone
* Each half carries a second source in series below the first, so emfp and emfn stay the total
* emf. It is silent unless a deck sets vemf2 after this file, since the last .param wins.
.param frf2=2.515e9
.param vemf2=0

vrfp emfp tonep dc 0 ac 1 sin(0 {vemf} {frf})
vrfn emfn tonen dc 0 ac 1 180 sin(0 {-vemf} {frf})
vrf2p tonep 0 dc 0 sin(0 {vemf2} {frf2})
vrf2n tonen 0 dc 0 sin(0 {-vemf2} {frf2})
rsp emfp srcp 50
rsn emfn srcn 50
lcp srcp coilp {lcoil}
lcn srcn coiln {lcoil}
rcp coilp rfp {rcoil}
rcn coiln rfn {rcoil}
