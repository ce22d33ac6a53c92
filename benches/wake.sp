* petfold wake from standby, 2.51 GHz to 10 MHz at -40 dBm available, EN rising at 100 ns
.param prf_dbm=-40 loamp=1

* available power of the 100 ohm differential source, so each half has an emf of sqrt(200 p)
.param level_dbm={prf_dbm}
.param power_w={1e-3*pwr(10, level_dbm/10)}
.param vemf={sqrt(200*power_w)}
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc

* standby with the lo and rf running, then EN rises in 100 ps
vdd vdd 0 {vdd}
ven envolt 0 pwl(0 0 100n 0 100.1n {vdd})
vpd pdvolt 0 0

* six 100 ns windows after EN crosses half the supply at the pin
.control
set num_threads=1
save v(ifp) v(ifn) v(en)
tran 10p 702n 95n 10p
let ifp = v(ifp)
let ifn = v(ifn)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata wake.txt ifp ifn en
.endc
.end
