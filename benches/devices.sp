* petfold device study: gate voltage for 10 uA/um against type and length
vsg gate 0 0
vd15 d15 0 -1.0
vd18 d18 0 -1.0
vd25 d25 0 -1.0
vd35 d35 0 -1.0
vd50 d50 0 -1.0
xm15 d15 gate 0 0 sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm18 d18 gate 0 0 sky130_fd_pr__pfet_01v8 l=0.18 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm25 d25 gate 0 0 sky130_fd_pr__pfet_01v8 l=0.25 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm35 d35 gate 0 0 sky130_fd_pr__pfet_01v8 l=0.35 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xm50 d50 gate 0 0 sky130_fd_pr__pfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* nmos at 0.15 um with 0.5 V of drain, gate driven by the same sweep inverted
egn ngate 0 gate 0 -1
vdlvt dlvt 0 0.5
vdreg dreg 0 0.5
xmlvt dlvt ngate 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
xmreg dreg ngate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.control
set num_threads=1
dc vsg 0 -1.6 -0.005
let i15 = i(vd15)
let i18 = i(vd18)
let i25 = i(vd25)
let i35 = i(vd35)
let i50 = i(vd50)
let ilvt = -i(vdlvt)
let ireg = -i(vdreg)
let vsg = -v(gate)
meas dc l015 find vsg when i15=100u
meas dc l018 find vsg when i18=100u
meas dc l025 find vsg when i25=100u
meas dc l035 find vsg when i35=100u
meas dc l050 find vsg when i50=100u
meas dc nlvt find vsg when ilvt=100u
meas dc nreg find vsg when ireg=100u
echo "vsg_l015_v = $&l015"
echo "vsg_l018_v = $&l018"
echo "vsg_l025_v = $&l025"
echo "vsg_l035_v = $&l035"
echo "vsg_l050_v = $&l050"
echo "vgs_nfet_lvt_v = $&nlvt"
echo "vgs_nfet_v = $&nreg"
.endc
.end
