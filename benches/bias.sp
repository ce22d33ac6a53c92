* petfold generator currents into copies of M1 and M3 with their drains held at V1
vdd vdd 0 pwl(0 0 10u {vdd})
vsensen vddn vdd 0
vsensep vddp vdd 0
ven en 0 pwl(0 0 10u {vdd})
vpd pd 0 0
xbiasn vddn 0 en pd vbn petfold_biasn
xbiasp vddp 0 en pd vbp petfold_biasp
cbn vbn 0 1p
cbp vbp 0 1p

* copies of the transconductor devices and their gate resistors
xrgn vbn gn 0 sky130_fd_pr__res_high_po w=0.69 l=40
xrgp vbp gp 0 sky130_fd_pr__res_high_po w=0.69 l=40
vdrainn drainn 0 0.33
xm1 drainn gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
vdrainp drainp 0 0.33
xm3 drainp gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1

.control
set num_threads=1
save i(vdrainn) i(vdrainp) i(vsensen) i(vsensep)
tran 10n 20u
meas tran inmeas avg i(vdrainn) from=19u to=20u
meas tran ipmeas avg i(vdrainp) from=19u to=20u
meas tran ngen avg i(vsensen) from=19u to=20u
meas tran pgen avg i(vsensep) from=19u to=20u
let in = -inmeas*1e3
let ip = ipmeas*1e3
let diff = in - ip
let ratio = ip/in
let supplyn = -ngen*1e6
let supplyp = -pgen*1e6
echo "in_ma = $&in"
echo "ip_ma = $&ip"
echo "in_minus_ip_ma = $&diff"
echo "ip_over_in = $&ratio"
echo "biasn_ua = $&supplyn"
echo "biasp_ua = $&supplyp"
.endc
.end
