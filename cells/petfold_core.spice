* petfold_core: transconductor and quad, the drawn block
.subckt petfold_core VDD VSS RFP RFN VBN VBP LOGP LOGN OUTP OUTN V1P V1N
xgm VDD VSS RFP RFN VBN VBP V1P V1N petfold_gm
xquad VDD VSS V1P V1N LOGP LOGN OUTP OUTN petfold_quad
.ends petfold_core
