* petfold_quad and petfold_gm as the schematic lists them, trimmed
.subckt petfold_quad VDD VSS V1P V1N LOGP LOGN OUTP OUTN
xm5 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12
xrlp VDD OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
xrln VDD OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=9.25
.ends petfold_quad
.subckt petfold_gm VDD VSS RFP RFN VBN VBP V1P V1N
xrgnp VBN GNP VSS sky130_fd_pr__res_high_po w=0.69 l=40
.ends petfold_gm
.subckt petfold_biasn VDD VSS EN PD VBN
xr sense VSS VSS sky130_fd_pr__res_high_po w=1.41 l=24
.ends petfold_biasn
