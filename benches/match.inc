* rf source and input match: two 50 ohm halves in antiphase, each with a series coil of q 8
* at 2.51 GHz. vemf is the emf amplitude of each half, set by the deck (0 keeps the network silent).

.param frf=2.51e9
.param lcoil=3.6n
.param rcoil={2*3.14159265*frf*lcoil/8}

vrfp emfp 0 dc 0 ac 1 sin(0 {vemf} {frf})
vrfn emfn 0 dc 0 ac 1 180 sin(0 {-vemf} {frf})
rsp emfp srcp 50
rsn emfn srcn 50
lcp srcp coilp {lcoil}
lcn srcn coiln {lcoil}
rcp coilp rfp {rcoil}
rcn coiln rfn {rcoil}
