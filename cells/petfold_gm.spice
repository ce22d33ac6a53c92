* petfold_gm: complementary inverter transconductor with current reuse
.subckt petfold_gm VDD VSS RFP RFN VBN VBP V1P V1N

* nmos half, In about 1.45 mA per side at 30 uA/um so VBN stays near 0.77 V
xm1 V1P GNP VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
xm2 V1N GNN VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* pmos half, Ip about 0.45 mA; shortest length has the lowest threshold in this kit
xm3 V1P GPP VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1
xm4 V1N GPN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=60 nf=12 ad=8.7 as=10.1 pd=63.5 ps=74.1

* rf coupling, 1 pF each against about 0.1 pF of gate
xccnp RFP GNP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccnn RFN GNN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccpp RFP GPP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xccpn RFN GPN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* shunt capacitors, resonate with the external coil near 2.5 GHz
xcsp RFP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsn RFN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias, 20 kohm keeps their noise far above the 50 ohm source
xrgnp VBN GNP VSS sky130_fd_pr__res_high_po w=0.69 l=40
xrgnn VBN GNN VSS sky130_fd_pr__res_high_po w=0.69 l=40
xrgpp VBP GPP VSS sky130_fd_pr__res_high_po w=0.69 l=40
xrgpn VBP GPN VSS sky130_fd_pr__res_high_po w=0.69 l=40
.ends petfold_gm
