* petfold bias generators alone, loaded as in the circuit, from a supply ramp and from power-down

* sense voltages at tt, the branch current times the loop resistor, as in the startup bench
.param sense_n_typ=0.120
.param sense_p_typ=0.147
.csparam ntyp={sense_n_typ}
.csparam ptyp={sense_p_typ}

vdd vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd})
vpd pd 0 pwl(0 0 16u 0 16.01u {vdd} 20u {vdd} 20.01u 0)
xbiasn vdd 0 en pd vbn petfold_biasn
xbiasp vdd 0 en pd vbp petfold_biasp
cwvbn vbn 0 50f
cwvbp vbp 0 50f

* other drains held near V1's average
vhold hold 0 0.33

* vbn: M1 and M2 behind their gate resistors, with the rf coupling capacitors returned to ground
xrgnp vbn gnp 0 sky130_fd_pr__res_high_po w=0.69 l=40
xrgnn vbn gnn 0 sky130_fd_pr__res_high_po w=0.69 l=40
xccnp gnp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccnn gnn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vdrainnp drainnp 0 0.33
vdrainnn drainnn 0 0.33
xm1 drainnp gnp 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm2 drainnn gnn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* vbn: lo buffer tail, split-bias nmos with their coupling capacitors, replica copy of M1
xmt hold vbn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xr2np vbn a2np 0 sky130_fd_pr__res_high_po w=0.35 l=40
xr2nn vbn a2nn 0 sky130_fd_pr__res_high_po w=0.35 l=40
xc2np a2np 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2nn a2nn 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xm2np hold a2np 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2nn hold a2nn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrn hold vbn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn: if buffer sinks behind their filter
xrsink vbn sinkg 0 sky130_fd_pr__res_high_po w=0.69 l=40
xcsink sinkg 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xm11 hold sinkg 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.7 ps=32.5
xm12 hold sinkg 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.7 ps=32.5

* vbp: M3 and M4 behind their gate resistors, with the rf coupling capacitors returned to ground
xrgpp vbp gpp 0 sky130_fd_pr__res_high_po w=0.69 l=40
xrgpn vbp gpn 0 sky130_fd_pr__res_high_po w=0.69 l=40
xccpp gpp 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccpn gpn 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vdrainpp drainpp 0 0.33
vdrainpn drainpn 0 0.33
xm3 drainpp gpp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1
xm4 drainpn gpn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1

* vbp: lo buffer split-bias pmos with their coupling capacitors, replica copy of M3
xr2pp vbp a2pp 0 sky130_fd_pr__res_high_po w=0.35 l=40
xr2pn vbp a2pn 0 sky130_fd_pr__res_high_po w=0.35 l=40
xc2pp a2pp 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2pn a2pn 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xm2pp hold a2pp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2pn hold a2pn vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrp hold vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save v(vdd) v(vbn) v(vbp) v(xbiasn.sense) v(xbiasp.sense) i(vdrainnp) i(vdrainnn) i(vdrainpp) i(vdrainpn)
tran 5n 30u 0 5n

* currents into the copies, settled after the ramp and before PD rises
meas tran inp avg i(vdrainnp) from=15u to=15.9u
meas tran inn avg i(vdrainnn) from=15u to=15.9u
meas tran ipp avg i(vdrainpp) from=15u to=15.9u
meas tran ipn avg i(vdrainpn) from=15u to=15.9u
let in_p = -inp*1e3
let in_n = -inn*1e3
let ip_p = ipp*1e3
let ip_n = ipn*1e3
let diff_p = in_p - ip_p
let diff_n = in_n - ip_n
echo "in_ma = $&in_p"
echo "in_ma = $&in_n"
echo "ip_ma = $&ip_p"
echo "ip_ma = $&ip_n"
echo "in_minus_ip_ma = $&diff_p"
echo "in_minus_ip_ma = $&diff_n"

* start-up: the last instant outside the 2% band, from the end of the ramp and from PD falling
let vn = v(vbn)
let vp = v(vdd) - v(vbp)
let sn = v(xbiasn.sense)
let sp = v(vdd) - v(xbiasp.sense)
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

* a time counts only if the loop was running, or stopped, when it should be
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
echo "startup_n_us = $&nr"
echo "startup_n_us = $&np"
echo "startup_p_us = $&pr"
echo "startup_p_us = $&pp"
.endc
.end
