* petfold_biasp: constant-gm generator for vrfdcp, with start-up and mode decoding
.subckt petfold_biasp VDD VSS EN PD VBP

* loop pmos
* unit diode, pfet_01v8_lvt because a regular pfet stack does not fit at 1.35 v and ss
xmp1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
* four unit copies in strong inversion, 22 um2 each
xmp2a ng pg sense VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmp2b ng pg sense VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmp2c ng pg sense VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmp2d ng pg sense VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58

* loop resistor
* about 8.8 kohm, so the branch current is (v(VDD) - v(sense))/8.8 kohm (0.147 v and 17 ua at tt)
xr VDD sense VSS sky130_fd_pr__res_high_po w=1.41 l=37

* loop nmos mirror
* 40 um2 at low overdrive leaves the output sink saturated with its drain near 0.2 v
xmn1 pg ng VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn2 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output replica
* The pfet_01v8 of l=0.15 gains about 60% of current from 1.35 to 1.65 v of vsd, so a plain
* diode would leave m3 and m4 far from their copy. The replica is held at drain rep near 0.3 v
* instead by the folded cascode xmcas, and VBP is taken from its gate.
* seven units sink about 115 ua from rep
xmn3 rep ng VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=140 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6
* m3 type and length, carries about 110 ua so m3 and m4 (w=60) carry 0.45 ma
xmd rep dp VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* half units feed the cascode and its reference
xmp3 dp pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmp4 casc pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=11 ad=3.19 as=3.19 pd=22.58 ps=22.58
* matched pair, so rep follows lift
xmcas dp casc rep VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmcref casc casc lift VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* about 32 kohm sets lift near 0.26 v, below vbp at ss, 1.35 v and -25 c
xrlift lift VSS VSS sky130_fd_pr__res_high_po w=1.41 l=140

* output gate and clamp
* lvt pass pair for vbp from 0.36 to 0.94 v
xtgn VBP on dp VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp VBP off dp VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only gate charge to remove
xclamp VBP on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* power-down of the loop
* minimum size, both only hold gates
xpdp pg pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn ng PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* The detector senses ng of the nmos mirror rather than pg, because an nmos pull-up on pg
* would stay on once running. It is the same starved inverter as in petfold_biasn and leaks
* under 70 na at ff_hot once ng is up.
* minimum, cuts the detector in power-down
xsuen su1 PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long and narrow for a pull-up of tens of na
xsul1 su2 ng su1 VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsul2 det ng su2 VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loop device type, 1/80 of the mirror diode
xsudet det ng VSS VSS sky130_fd_pr__nfet_01v8_lvt l=4 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum, holds the injector off in power-down
xsuoff det PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pulls the pmos diode down while det is high, long enough to stay weak
xsuinj pg det VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mode decoding, on = en and not pd
* static gates, minimum size
xinvpn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvpp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinven enb EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvep enb EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorna on PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnornb on enb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stacked pair at twice the width
xnorpa nor PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnorpb on enb nor VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvon off on VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvop off on VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends petfold_biasp
