* petfold_quad: folded nmos switching quad with its loads
.subckt petfold_quad VDD VSS V1P V1N LOGP LOGN OUTP OUTN

* switches, 1 mA at about 21 uA/um keeps Vgs near 0.75 V and gms near 15 mS
xm5 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm6 OUTN LOGN V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm7 OUTP LOGN V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm8 OUTN LOGP V1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* loads, about 473 ohm, so 1 mA of In - Ip drops under 0.5 V
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=2.9
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=2.9
.ends petfold_quad
