* petfold_quad: folded nmos switching quad with its loads
.subckt petfold_quad VDD VSS V1P V1N LOGP LOGN OUTP OUTN

* switches, 1 mA at about 21 uA/um keeps Vgs near 0.75 V and gms near 15 mS
xm5 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm6 OUTN LOGN V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm7 OUTP LOGN V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm8 OUTN LOGP V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* loads, four 1.2 kohm units in parallel a side (299 ohm), so that In - Ip of 1.3 mA at sf_hot drops
* 0.39 V, under the 0.5 V that the switch drains allow; the eight units form one common-centroid array
xrlp1 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrlp2 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrlp3 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrlp4 VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrln1 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrln2 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrln3 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrln4 VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
* V1 capacitors, about 90 fF each to VSS
* They hold V1 through the LO crossings, where both switches of a side are half on and V1 would
* otherwise dip toward M1's triode edge at sf, -25 C and 1.35 V. C(V1) stays under its 300 fF budget.
xcv1p VSS V1P sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xcv1n VSS V1N sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
.ends petfold_quad
