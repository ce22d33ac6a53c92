* petfold_ifbuf: nmos source followers for the differential IF output
.subckt petfold_ifbuf VDD VSS OUTP OUTN IFP IFN VBN EN PD

* followers, 0.42 mA at 7 uA/um for a low Vgs and about 9 mS into the 500 ohm half-load
xm9 VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1
xm10 VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1

* sinks, scaled copies of M1 at the same 30 uA/um
xm11 IFP SINKG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=14 nf=4 ad=2.03 as=3.04 pd=15.2 ps=22.7
xm12 IFN SINKG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=14 nf=4 ad=2.03 as=3.04 pd=15.2 ps=22.7

* sink bias, 20 kohm with the gate capacitance filters generator noise
xrsink VBN SINKG VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcsink SINKG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable decode, PD high or EN low pulls the sink gates down
xmeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffen SINKG ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpd SINKG PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends petfold_ifbuf
