* petfold_biasn: constant-gm generator for vrfdcn, with start-up and mode decoding
.subckt petfold_biasn VDD VSS EN PD VBN

* loop nmos
* unit diode, 20 um2 and moderate inversion so the current rises only about 30% from -25 to 70 c
xmn1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* eight unit copies set the gate-source difference across the resistor to about 0.12 v
xmn2a pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2b pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2c pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2d pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2e pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2f pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2g pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2h pg ng sense VSS sky130_fd_pr__nfet_01v8_lvt l=2 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop resistor
* about 5.8 kohm, so the branch current is v(sense)/5.8 kohm (sense near 0.12 v and 21 ua at tt)
xr sense VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24

* loop pmos mirror
* pfet_01v8_lvt at 40 um2 keeps vsg under 0.8 v at ss, 1.35 v and -25 c
xmp1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp2 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* output copy
* 14 units of the mirror give about 290 ua into the output diode
xmp3 dn pg VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=560 nf=56 ad=81.2 as=84.1 pd=576.2 ps=596.8
* m1 type and length at about 39 ua/um, so m1 and m2 (w=48) carry 1.45 ma at 0.33 v of drain
xmd dn dn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=7.5 nf=4 ad=1.087 as=1.631 pd=8.66 ps=12.99

* output gate and clamp
* lvt pass pair still conducts with vbn near 0.82 v at 1.35 v and ss
xtgn VBN on dn VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgp VBN off dn VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* only gate charge to remove
xclamp VBN off VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down of the loop
* minimum size, both only hold gates
xpdp pg pdb VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn ng PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* The detector is a starved inverter on ng. Its pull-up is a regular-threshold pfet of l=16 in
* two pieces, so it leaks under 40 na at ff_hot once ng is up, and its threshold is the point
* where xsudet (1/40 of xmn1) outruns that pull-up, a loop current well under 1 ua.
* minimum, cuts the detector in power-down
xsuen su1 PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long and narrow for a pull-up of tens of na
xsul1 su2 ng su1 VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsul2 det ng su2 VDD sky130_fd_pr__pfet_01v8 l=8 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* loop device type, 1/40 of the unit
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
.ends petfold_biasn
