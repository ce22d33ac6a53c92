* petfold bias generator start-up from a supply ramp and from power-down
.param vemf=0 loamp=0
.include benches/match.inc
.include benches/lo.inc
.include benches/harness.inc

* sense voltages at tt, the branch current times the loop resistor
.param sense_n_typ=0.120
.param sense_p_typ=0.147
.param rloop_n=5.8k
.param rloop_p=8.8k
.csparam ntyp={sense_n_typ}
.csparam ptyp={sense_p_typ}
.csparam rn={rloop_n}
.csparam rp={rloop_p}

vdd vdd 0 pwl(0 0 10u {vdd})
ven envolt 0 pwl(0 0 10u {vdd})
vpd pdvolt 0 pwl(0 0 16u 0 16.01u {vdd} 20u {vdd} 20.01u 0)

.control
set num_threads=1
save v(vdd) i(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.xbiasn.sense) v(xdut.xbiasp.sense) v(xdut.xlobuf.vlodc)
tran 5n 30u 0 5n

let vn = v(xdut.vbn)
let vp = v(vdd) - v(xdut.vbp)
let sn = v(xdut.xbiasn.sense)
let sp = v(vdd) - v(xdut.xbiasp.sense)

meas tran vn_ramp find vn at=15.9u
meas tran vp_ramp find vp at=15.9u
meas tran vn_end find vn at=30u
meas tran vp_end find vp at=30u
meas tran sn_ramp find sn at=15.9u
meas tran sp_ramp find sp at=15.9u
meas tran sn_off find sn at=19.9u
meas tran sp_off find sp at=19.9u
meas tran sn_end find sn at=30u
meas tran sp_end find sp at=30u
meas tran vbn_v find v(xdut.vbn) at=15.9u
meas tran vbp_v find v(xdut.vbp) at=15.9u

* the last instant outside the 2% band, found as a maximum so that no measure can fail
let tn_ramp = time*(abs(vn - vn_ramp) gt 0.02*abs(vn_ramp))
let tp_ramp = time*(abs(vp - vp_ramp) gt 0.02*abs(vp_ramp))
let tn_pd = time*(abs(vn - vn_end) gt 0.02*abs(vn_end))
let tp_pd = time*(abs(vp - vp_end) gt 0.02*abs(vp_end))
meas tran ln_ramp max tn_ramp from=10u to=15.9u
meas tran lp_ramp max tp_ramp from=10u to=15.9u
meas tran ln_pd max tn_pd from=20u to=30u
meas tran lp_pd max tp_pd from=20u to=30u
let nr = (ln_ramp - 10u)*1e6
let pr = (lp_ramp - 10u)*1e6
let np = (ln_pd - 20u)*1e6
let pp = (lp_pd - 20u)*1e6
if nr < 0
  let nr = 0
end
if pr < 0
  let pr = 0
end
if np < 0
  let np = 0
end
if pp < 0
  let pp = 0
end

* a time counts only if the branch was running, or stopped, when it should be
if sn_ramp < 0.5*ntyp or sn_end < 0.5*ntyp
  let nr = 20
end
if sp_ramp < 0.5*ptyp or sp_end < 0.5*ptyp
  let pr = 20
end
if sn_off > 0.01*ntyp or sn_end < 0.5*ntyp
  let np = 20
end
if sp_off > 0.01*ptyp or sp_end < 0.5*ptyp
  let pp = 20
end

* vlodc replica, which has a state without current of its own. a time counts only if vlodc runs
* above the replica detector's highest trip point (0.75 v) before PD rises and at the end, and has
* fallen below its lowest (0.5 v) just before PD falls, where only the detector can restart it.
let vl = v(xdut.xlobuf.vlodc)
meas tran vl_ramp find vl at=15.9u
meas tran vl_off find vl at=19.9u
meas tran vl_end find vl at=30u
let tl_ramp = time*(abs(vl - vl_ramp) gt 0.02*abs(vl_ramp))
let tl_pd = time*(abs(vl - vl_end) gt 0.02*abs(vl_end))
meas tran ll_ramp max tl_ramp from=10u to=15.9u
meas tran ll_pd max tl_pd from=20u to=30u
let lr = (ll_ramp - 10u)*1e6
let lp = (ll_pd - 20u)*1e6
if lr < 0
  let lr = 0
end
if lp < 0
  let lp = 0
end
if vl_ramp < 0.75 or vl_end < 0.75
  let lr = 20
end
if vl_off > 0.5 or vl_end < 0.75
  let lp = 20
end

echo "startup_n_us = $&nr"
echo "startup_n_us = $&np"
echo "startup_p_us = $&pr"
echo "startup_p_us = $&pp"
echo "startup_vlodc_us = $&lr"
echo "startup_vlodc_us = $&lp"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"

let bn_ramp = sn_ramp/rn*1e6
let bn_off = sn_off/rn*1e6
let bn_end = sn_end/rn*1e6
let bp_ramp = sp_ramp/rp*1e6
let bp_off = sp_off/rp*1e6
let bp_end = sp_end/rp*1e6
echo "branch_n_ua = $&bn_ramp"
echo "branch_n_ua = $&bn_off"
echo "branch_n_ua = $&bn_end"
echo "branch_p_ua = $&bp_ramp"
echo "branch_p_ua = $&bp_off"
echo "branch_p_ua = $&bp_end"
.endc
.end
