* petfold conversion gain at a 2 mhz if, against a 10 mhz reference tone in the same run
.param prf_dbm=-40 loamp=1

* each tone at the available power of the gain bench, on the tone sources of match.inc
.param level_dbm={prf_dbm}
.param power_w={1e-3*pwr(10, level_dbm/10)}
.param vemf={sqrt(200*power_w)}
.include benches/match.inc
.param frf=2.502e9 frf2=2.51e9 vemf2={vemf}
.include benches/lo.inc
.include benches/harness.inc

.include benches/supply.inc

* The window is 500 ns, one period of the 2 MHz IF, after the gain bench's lead-in of 100 ns.
.control
set num_threads=1
save v(ifp) v(ifn) v(emfp) v(emfn)
tran 10p 600n 99n 10p
let emfp = v(emfp)
let emfn = v(emfn)
let ifp = v(ifp)
let ifn = v(ifn)
set wr_singlescale
set wr_vecnames
wrdata flatness.txt ifp ifn emfp emfn
.endc
.end
