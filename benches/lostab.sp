vloh regulator loop gain
.include cells/petfold_lobuf.spice
vdd vdd 0 {vdd}

* bias from the generators, enabled
ven en 0 {vdd}
vpd pd 0 0
xbiasn vdd 0 en pd vbn petfold_biasn
xbiasp vdd 0 en pd vbp petfold_biasp
cwvbn vbn 0 50f
cwvbp vbp 0 50f

* regulator, loop opened at its feedback pin for ac only
xvloh vdd 0 vbn vbp vdd vloh fb petfold_vloh
lbreak vloh fb 1k
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* last stages with the lo held, LOGN high so that one pair of quad gates hangs on VLOH
xdrp vloh 0 vdd logp petfold_lodrive
xdrn vloh 0 0 logn petfold_lodrive
cwp logp 0 30f
cwn logn 0 30f
rrfp rfp 0 50
rrfn rfn 0 50
xcore vdd 0 rfp rfn vbn vbp logp logn outp outn v1p v1n petfold_core

* stands for the average draw of the running last stages and quad gates (about 0.8 mA at tt)
rload vloh 0 1.5k

.control
set num_threads=1
save v(vloh) v(fb) v(vbn) v(vbp)
op
let vbn_op = v(vbn)
let vbp_op = v(vbp)
let vloh_op = v(vloh)
ac dec 40 1k 10g
let loop = -v(vloh)/v(fb)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac ugb when loopdb=0 fall=1
meas ac phase find loopph at=ugb
meas ac dcgain find loopdb at=1e3
let vloh_pm_deg = 180 + phase
let vloh_ugb_mhz = ugb/1e6
let vloh_dc_gain_db = dcgain
echo "vloh_pm_deg = $&vloh_pm_deg"
echo "vloh_ugb_mhz = $&vloh_ugb_mhz"
echo "vloh_dc_gain_db = $&vloh_dc_gain_db"
echo "vloh_op_v = $&op1.vloh_op"
echo "vbn_op_v = $&op1.vbn_op"
echo "vbp_op_v = $&op1.vbp_op"
.endc
.end
