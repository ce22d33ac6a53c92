* petfold: top level with wire-load estimates
.subckt petfold VDD VSS RFP RFN LOP LON IFP IFN EN PD
xbiasn VDD VSS EN PD VBN petfold_biasn
xbiasp VDD VSS EN PD VBP petfold_biasp
xlobuf VDD VSS LOP LON LOGP LOGN VBN VBP EN PD petfold_lobuf
xcore VDD VSS RFP RFN VBN VBP LOGP LOGN OUTP OUTN V1P V1N petfold_core
xifbuf VDD VSS OUTP OUTN IFP IFN VBN EN PD petfold_ifbuf

* wire-load estimates between the blocks; the drawn core's own wiring comes from its extraction
cwrfp RFP VSS 40f
cwrfn RFN VSS 40f
cwlogp LOGP VSS 30f
cwlogn LOGN VSS 30f
cwoutp OUTP VSS 25f
cwoutn OUTN VSS 25f
cwifp IFP VSS 20f
cwifn IFN VSS 20f
cwvbn VBN VSS 50f
cwvbp VBP VSS 50f
.ends petfold
