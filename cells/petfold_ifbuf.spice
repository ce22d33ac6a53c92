* petfold_ifbuf: nmos source followers for the differential IF output
.subckt petfold_ifbuf VDD VSS OUTP OUTN IFP IFN VBN EN PD

* followers, 0.6 mA at 5 uA/um for a low Vgs; the bias stays near twice the peak current that
* two -25 dBm tones drive into the 500 ohm half-load, down to ss_cold
xm9 VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.8 pd=127 ps=138
xm10 VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=120 nf=24 ad=17.4 as=18.8 pd=127 ps=138

* input filter, about 1 pF against the loads puts a pole near 0.5 GHz, so the followers never
* see the quad's 2.5 and 5 GHz ripple, whose envelope they would otherwise detect into the IF
xcfp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* sinks, copies of M1 at its 30 uA/um
xm11 IFP SINKG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.7 ps=32.5
xm12 IFN SINKG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.7 ps=32.5

* sink bias, 20 kohm with the gate capacitance filters generator noise
xrsink VBN SINKG VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcsink SINKG VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable decode, PD high or EN low pulls the sink gates down
xmeninvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmeninvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmoffen SINKG ENB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffpd SINKG PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends petfold_ifbuf
