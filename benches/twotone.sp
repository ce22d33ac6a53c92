* petfold two-tone intermodulation, 2.51 and 2.515 GHz at -25 dBm each
.param prf_dbm=-25 loamp=1

* each tone has prf_dbm available from the 100 ohm differential source
.param level_dbm={prf_dbm}
.param power_w={1e-3*pwr(10, level_dbm/10)}
.param vemf={sqrt(200*power_w)}
.include benches/match.inc
* second tone at the same level, set after match.inc because its silent default would win otherwise
.param vemf2={vemf}
.include benches/lo.inc
.include benches/harness.inc

.include benches/supply.inc

* 9.9 ps keeps forty steps to a period of the 2.515 GHz tone, which benches/intermod.py requires
.control
set num_threads=1
save v(ifp) v(ifn) v(emfp) v(emfn)
tran 9.9p 300n 99n 9.9p
let emfp = v(emfp)
let emfn = v(emfn)
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt ifp ifn emfp emfn
.endc
.end
