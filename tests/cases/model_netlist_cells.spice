* The cells of bench model
* petfold_core, extracted by Magic
.subckt petfold_core VDD VSS RFP RFN VBN VBP LOGP LOGN OUTP OUTN V1P V1N
.ends
* petfold_lobuf
.subckt petfold_lobuf VDD VSS LOP LON LOGP LOGN VBN VBP EN PD
.ends
* petfold_biasn
.subckt petfold_biasn VDD VSS EN PD VBN
.ends
* petfold_biasp
.subckt petfold_biasp VDD VSS EN PD VBP
.ends
* petfold_ifbuf
.subckt petfold_ifbuf VDD VSS OUTP OUTN IFP IFN VBN EN PD
.ends
