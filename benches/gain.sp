* petfold conversion gain, 2.51 GHz to 10 MHz at -40 dBm available
.param prf_dbm=-40 loamp=1

* available power of the 100 ohm differential source, so each half has an emf of sqrt(200 p)
.param level_dbm={prf_dbm}
.param power_w={1e-3*pwr(10, level_dbm/10)}
.param vemf={sqrt(200*power_w)}
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc

.include benches/supply.inc

* 10 ps steps, forty to an LO period, move the gain by under 0.02 dB against 5 ps
* (results/step_comparison.txt)
.control
set num_threads=1
save v(ifp) v(ifn) v(emfp) v(emfn)
tran 10p 200n 99n 10p
let emfp = v(emfp)
let emfn = v(emfn)
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata gain.txt ifp ifn emfp emfn
.endc
.end
