* petfold standby and power-down supply currents
.param vemf=0 loamp=0
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc

.include benches/modes.inc

.control
set num_threads=1
save i(vdd) v(xdut.vbn) v(xdut.vbp)
tran 5n 32u 0 10n

meas tran ion avg i(vdd) from=12u to=13.5u
meas tran istandby avg i(vdd) from=20u to=21.5u
meas tran ioff avg i(vdd) from=30u to=31.5u
let active = -ion*1000
let standby = -istandby*1000
let off = -ioff*1e6
echo "active_ma = $&active"
echo "standby_ma = $&standby"
echo "pd_ua = $&off"
.endc
.end
