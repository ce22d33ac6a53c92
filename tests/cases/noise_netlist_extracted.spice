* petfold_core as the extraction flattens it, trimmed
.subckt petfold_core VDD VSS RFP RFN VBN VBP LOGP LOGN OUTP OUTN V1P V1N
X2 VDD OUTN VSS sky130_fd_pr__res_high_po_2p85 l=9.25
X9 VDD OUTP VSS sky130_fd_pr__res_high_po_2p85 l=9.25
X14 xgm_gpp VBP VSS sky130_fd_pr__res_high_po_0p69 l=40
X16 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=9.25
X20 OUTP LOGP V1P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
