* petfold_lobuf: cmos lo buffer on vdd, ac-coupled into gate lines biased at vlodc

.subckt petfold_lobuf VDD VSS LOP LON LOGP LOGN VBN VBP EN PD

* enable decode, ON = EN and not PD
xmen enb EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmep enb EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna ON enb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb ON PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa norm enb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb ON PD norm VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon ONB ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop ONB ON VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
xcinp LOP gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn LON gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The pair gates are biased from the output common mode through cm, so that the tail keeps
* about 0.2 V of drain at 1.35 V and the pair headroom follows the supply.
xrgp cm gp VSS sky130_fd_pr__res_high_po w=0.69 l=40
xrgn cm gn VSS sky130_fd_pr__res_high_po w=0.69 l=40
* about 60 kohm each, light against the loads
xrtp dp cm VSS sky130_fd_pr__res_high_po w=0.35 l=60
xrtn dn cm VSS sky130_fd_pr__res_high_po w=0.35 l=60
* fully switched by the 0.6 Vp differential lo
xm1a dp gp tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm1b dn gn tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 5.0 kohm, shortened with the wider tail so that the drop across each load stays near 1.15 V
xrlp VDD dp VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
xrln VDD dn VSS sky130_fd_pr__res_high_po w=0.69 l=9.5
* about 230 uA at tt from VBN (165 uA at ss_cold). At 2.5 GHz the swing at dp is the tail current over
* the split-bias load and the drawn wiring on dp, so the tail is 17 um rather than 12 um.
xmt tail VBN tails VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=17 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16
xmts tails ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* split-bias inverters
* Each gate is coupled to the pair output on its own and biased from VBN or VBP, so that both
* devices idle at a generator-set current rather than at a trip point that fails at 1.35 V and ss.
* The bottom plates share one metal 3 plate on the pair output, so its substrate capacitance sits on
* the node driven through the loads and the high-impedance gates keep only their top plates.
xc2np a2np dp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2pp a2pp dp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2nn a2nn dn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2pn a2pn dn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xr2np VBN a2np VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2pp VBP a2pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2nn VBN a2nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2pn VBP a2pn VSS sky130_fd_pr__res_high_po w=0.35 l=40
* about 52 uA average on each side at tt
* The pmos is 8.25 um rather than 6 um, so that with the drawn wiring on dp and b2 the pull-up still
* holds b2 high for about half a period at sf_hot, where the pmos is slow. The head switch stays four
* times one pmos.
xm2np b2p a2np VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2pp b2p a2pp head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08
xm2nn b2n a2nn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2pn b2n a2pn head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=8.25 nf=1 ad=2.3925 as=2.3925 pd=17.08 ps=17.08
xmhead head ONB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=33 nf=6 ad=4.785 as=6.38 pd=34.74 ps=46.32
xmd2p b2p ONB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2n b2n ONB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pre-drivers, fanout near 2 to 3
xm5np b5p b2p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5pp b5p b2p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm5nn b5n b2n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5pn b5n b2n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6np b6p b5p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6pp b6p b5p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm6nn b6n b5n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6pn b6n b5n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* last stage, on vdd
* pmos at four times the nmos, so the rising edge into Cc keeps up with the falling one at ss_cold
xm3np b3p b6p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3pp b3p b6p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61
xm3nn b3n b6n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3pn b3n b6n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=4 ad=3.48 as=5.22 pd=25.74 ps=38.61

* gate-line coupling, 77 fF for about 0.28 v of gate swing each way at 1.5 v
xccp b3p LOGP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn b3n LOGN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* about 15 kohm, so rb (cc + cgate) is near 3.3 ns
xrbp VLODC LOGP VSS sky130_fd_pr__res_high_po w=0.35 l=14.5
xrbn VLODC LOGN VSS sky130_fd_pr__res_high_po w=0.35 l=14.5

* vlodc replica
* The copies of M1 and M3 sum (In - Ip)/6 at node sum. The cascode runs at a third of the switch
* density, so it holds sum near V1's average rather than at a high drain voltage.
* m1 at 1/6, two of its 4 um fingers, for matching within the current budget
xmrn sum VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* m3 at 1/6, two of its 5 um fingers
xmrp sum VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* three times xmsw at the same current, so sum sits above the crossing
xmcas top cas sum VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* 1:1 mirror of the difference, long for its output near vdd - 0.25 v at 1.35 v
xmpd top top VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmpo cas top VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* lifts the cascode gate about 0.1 v above vlodc, so sum sits near V1's average, not its crossing
xrs cas VLODC VSS sky130_fd_pr__res_high_po w=1.41 l=1.5
* two switches at 1/6, so (In - Ip)/6 gives the crossing's density of (In - Ip)/2 per switch
xmsw VLODC VLODC target VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* The V1 target is the gate voltage of a native diode. It falls as the thresholds fall and as the
* temperature rises, which keeps V1 low where In - Ip is high. Its width sets V1's minimum about
* 40 mV above 0.2 v at sf, -25 c and 1.35 v, and V1 about 40 mV under 0.6 v at fs, -25 c and 1.65 v.
xmnat target target VSS VSS sky130_fd_pr__nfet_03v3_nvt l=0.8 w=13.5 nf=3 ad=1.958 as=2.61 pd=14.37 ps=19.16

* replica start-up
* The replica also holds with almost no current, where the M1 copy is in triode. While vlodc is
* low the detector pulls the mirror's diode down until the loop takes over.
* weak pull-up
xsul det ONB VDD VDD sky130_fd_pr__pfet_01v8 l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trips with vlodc between 0.5 and 0.75 v over the corners, below the running level
xsudet det VLODC VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, holds the injector off when ON is low
xsuoff det ONB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tens of ua while det is high
xsuinj top det VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decoupling, about 0.25 pF
xcdec VLODC VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends petfold_lobuf
