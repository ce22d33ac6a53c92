<!-- copied by make record from build/signoff/petfold/spec, written by signoff run signoff/petfold.toml at 2026-12-24 03:00 UTC -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage conversion gain, 50 ohm source to differential IF into 1 kohm diff and 2 pF each side, RF 2.51 GHz, LO 2.5 GHz, IF 10 MHz | at least 9 | 12.321 | dB | tt | 12.321 | 12.321 | met on the schematic |
| the same conversion gain at every corner | at least 5 | 11.12 | dB | sf_hot | 11.12 | 13.044 | met on the schematic |
| differential IF output DC offset, untrimmed, from a short settled transient with the LO running; sigma of 30 fixed-seed mismatch samples | at most 15 | 2.6131 | mV | tt, sigma of 30 samples | 2.6131 | 2.6131 | met on the schematic |
| DC level of both switch-source nodes V1 with the LO running, over the whole temperature and supply box at each process corner | at least 0.2, at most 0.6 | 0.51038 | V | fs_cold temp=-25 vdd=1.65 | 0.32283 | 0.51038 | met on the schematic |
| supply current of the whole circuit with the LO running, averaged over a settled transient | at most 7 | 6.614 | mA | tt | 6.614 | 6.614 | met on the schematic |
| Vrfdcn generator: from the end of a 10 us supply ramp, and again from PD falling, until its output stays within 2% of its settled value | at most 5 | 0.43472 | us | ss_cold temp=-25 vdd=1.35 | 0 | 0.43472 | met on the schematic |
| Vrfdcp generator: from the end of a 10 us supply ramp, and again from PD falling, until its output stays within 2% of its settled value | at most 5 | 0.19534 | us | ss_cold temp=70 vdd=1.65 | 0 | 0.19534 | met on the schematic |
| input IIP3 from a two-tone run of the real-number model, parameterised from transistor runs at the same corner | at least -8 | -3.9296 | dBm | ss_cold | -3.9296 | -2.2184 | met on the schematic |
| \|model conversion gain - transistor conversion gain\| at the same corner | at most 1 | 0.017186 | dB | tt | 0.00055019 | 0.017186 | met on the schematic |
| double-sideband noise figure, an estimate from .noise and labelled as such | at most 14 | 7.6888 | dB | ss_cold | 5.547 | 7.6888 | met on the schematic (stretch) |
| LO power at the RF port, into the RF source, under mismatch | at most -45 | -65.142 | dBm | tt sample 9 | -77.428 | -65.142 | met on the schematic (stretch) |
| In - Ip of each side with the LO running, every one of 30 fixed-seed mismatch samples at least half its typical 1.0 mA | at least 0.5 | 0.94754 | mA | tt sample 28 | 0.94754 | 1.5341 | met on the schematic |
| both switch-source nodes V1 over the 30 fixed-seed mismatch samples | at least 0.2, at most 0.6 | 0.44499 | V | tt sample 15 | 0.35891 | 0.44499 | met on the schematic |
| input IIP3 of the worse IM3 product from a two-tone transient of the whole circuit on transistors, 2.51 and 2.515 GHz at -25 dBm each; the locked row iip3 judges the model | at least -8 | -3.9722 | dBm | ss_cold | -3.9722 | -2.1636 | met on the schematic |
| mismatch-free differential IF offset at every corner, which catches a systematic imbalance that the sigma row cannot | at least -5, at most 5 | 0.16566 | mV | ff_hot | 0.049997 | 0.16566 | met on the schematic |
| supply current with EN low and PD low: the generators only | at most 0.6 | 0.48612 | mA | tt | 0.48612 | 0.48612 | met on the schematic |
| supply current with PD high | at most 2 | 0.013513 | uA | tt | 0.013513 | 0.013513 | met on the schematic |
| supply current with PD high, at every corner (ff_hot is the worst) | at most 10 | 0.51975 | uA | ff_hot | 0.0081717 | 0.51975 | met on the schematic |
| conversion gain with the LO 3 dB below its nominal 600 mVp, at every corner: the LO buffer must still switch the quad fully | at least 5 | 11.059 | dB | sf_hot loamp=0.708 | 11.059 | 13.027 | met on the schematic |
| lowest V1 on either side over 20 to 30 ns with the LO running, where the gate lines cross; M1 stays out of deep triode at every LO edge | at least 0.2 | 0.25347 | V | sf_hot | 0.25347 | 0.43161 | met on the schematic |
| switch drain headroom, the lowest of min(OUTP, OUTN) - max(V1P, V1N) over 20 to 30 ns; 0.27 V is the on switch's largest vdsat on the schematic (0.171 V at sf_hot, 0.124 V at ss_cold) plus 0.1 V | at least 0.27 | 0.5733 | V | ss_cold | 0.5733 | 0.5926 | met on the schematic |
| Vlodc replica: from the end of a 10 us supply ramp, and again from PD falling, until Vlodc stays within 2% of its settled value, over the box at every process corner; the replica has a state without current, which the start-up generators' rows do not see | at most 5 | 0.48472 | us | ss_cold temp=-25 vdd=1.35 | 0 | 0.48472 | met on the schematic |
