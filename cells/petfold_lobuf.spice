* petfold_lobuf: current-mode lo buffer, last stage on the replica rail VLOH

* replica rail VLOH, regulated from VDD
.subckt petfold_vloh VDD VSS VBN VBP ON VLOH FB

* replica of M1 and M3 at 1/16, about 60 uA of In - Ip
xmrn sum VBN tailr VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrs tailr ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp sum VBP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=3.75 nf=1 ad=1.09 as=1.09 pd=8.08 ps=8.08

* difference mirror, wide so its drain stays high when cold
xmdd sum sum VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmdm ref sum VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
xmdo sum ON VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch replica at the same density, standing on the resistor that sets the V1 target
xmsw ref ref src VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrv1 src VSS VSS sky130_fd_pr__res_high_po w=0.69 l=11.5

* error amplifier, diode loads keep the pass gate fast
* The cross-coupled pair cancels part of the diode conductance to raise the gain. Keep it narrower
* than the diodes, since an equal pair latches.
xmia pg ref tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmib pf FB tail VSS sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xmla pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlb pf pf VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxa pg pf VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmxb pf pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmt tail VBN tails VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmts tails ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpo pg ON VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pass device, mirrors the ref-side load 30 to 1
xmpass VLOH pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=120 nf=24 ad=17.4 as=18.8 pd=127 ps=138

* decoupling, sets the dominant pole and carries the 2.5 GHz charge of the last stage
xcd1 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd2 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd3 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd4 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd5 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcd6 VLOH VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends petfold_vloh

.subckt petfold_lodrive VLOH VSS IN OUT
* strong enough to pull a quad gate line through VSS in half a period
xmn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 160 ps rise into the quad at tt, since a wider one costs the pre-driver more than it gains
xmp OUT IN VLOH VLOH sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
.ends petfold_lodrive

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

* rail, left floating when off because a pull-down would draw the pass leakage
xvloh VDD VSS VBN VBP ON VLOH VLOH petfold_vloh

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
* about 5.7 kohm, 0.6 to 0.9 V of swing at the tail current
xrlp VDD dp VSS sky130_fd_pr__res_high_po w=0.69 l=11
xrln VDD dn VSS sky130_fd_pr__res_high_po w=0.69 l=11
* about 200 uA at tt from VBN (140 uA at ss_cold)
xmt tail VBN tails VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmts tails ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* split-bias inverters
* Each gate is coupled to the pair output on its own and biased from VBN or VBP, so that both
* devices idle at a generator-set current rather than at a trip point that fails at 1.35 V and ss.
xc2np dp a2np sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2pp dp a2pp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xc2nn dn a2nn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2pn dn a2pn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xr2np VBN a2np VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2pp VBP a2pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2nn VBN a2nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
xr2pn VBP a2pn VSS sky130_fd_pr__res_high_po w=0.35 l=40
* about 45 uA average on each side at tt
xm2np b2p a2np VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2pp b2p a2pp head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2nn b2n a2nn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2pn b2n a2pn head VDD sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmhead head ONB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmd2p b2p ONB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2n b2n ONB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pre-drivers, fanout near 2 to 3 toward the last stage
xm5np b5p b2p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5pp b5p b2p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm5nn b5n b2n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm5pn b5n b2n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6np b6p b5p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6pp b6p b5p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm6nn b6n b5n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6pn b6n b5n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm3np b3p b6p VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3pp b3p b6p VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm3nn b3n b6n VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3pn b3n b6n VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* outputs
xdrp VLOH VSS b3p LOGP petfold_lodrive
xdrn VLOH VSS b3n LOGN petfold_lodrive
.ends petfold_lobuf
