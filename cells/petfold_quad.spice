* petfold_quad: folded nmos switching quad with its loads
.subckt petfold_quad VDD VSS V1P V1N LOGP LOGN OUTP OUTN

* switches, 1 mA at about 21 uA/um keeps Vgs near 0.75 V and gms near 15 mS
xm5 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm6 OUTN LOGN V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm7 OUTP LOGN V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm8 OUTN LOGP V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* loads, 299 ohm a side, so that In - Ip of 1.5 mA at sf_hot drops under 0.5 V. each side is two
* series pairs of equal units in parallel, which keeps the unit's value, for a common-centroid array
xrlp1 VDD LOADP1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrlp2 LOADP1 OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrlp3 VDD LOADP2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrlp4 LOADP2 OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrln1 VDD LOADN1 VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrln2 LOADN1 OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrln3 VDD LOADN2 VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
xrln4 LOADN2 OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.0
.ends petfold_quad
