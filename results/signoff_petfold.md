<!-- copied by make record from /tmp/clone/build/signoff/petfold/spec, written by signoff run signoff/petfold.toml at 2026-12-25 00:10 UTC, verdict OPEN (netlists: LO buffer schematic, core, generators and IF buffer extracted) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage conversion gain, 50 ohm source to differential IF into 1 kohm diff and 2 pF each side, RF 2.51 GHz, LO 2.5 GHz, IF 10 MHz | at least 9 | 12.169 | dB | tt | 12.169 | 12.169 | met on the schematic |
| the same conversion gain at every corner | at least 5 | 10.893 | dB | sf_hot | 10.893 | 13.077 | met on the schematic |
| differential IF output DC offset, untrimmed, from a short settled transient with the LO running; sigma of 30 fixed-seed mismatch samples | at most 15 | 2.5231 | mV | tt, sigma of 30 samples | 2.5231 | 2.5231 | met on the schematic |
| DC level of both switch-source nodes V1 with the LO running, over the whole temperature and supply box at each process corner | at least 0.2, at most 0.6 | 0.56554 | V | fs_cold temp=-25 vdd=1.65 | 0.3364 | 0.56554 | met on the schematic |
| supply current of the whole circuit with the LO running, averaged over a settled transient | at most 7 | 6.9893 | mA | tt | 6.9893 | 6.9893 | met on the schematic |
| Vrfdcn generator: from the end of a 10 us supply ramp, and again from PD falling, until its output stays within 2% of its settled value | at most 5 | 0.5805 | us | sf_hot temp=-25 vdd=1.35 | 0 | 0.5805 | met on the schematic |
| Vrfdcp generator: from the end of a 10 us supply ramp, and again from PD falling, until its output stays within 2% of its settled value | at most 5 | 0.42472 | us | ss_cold temp=-25 vdd=1.35 | 0 | 0.42472 | met on the schematic |
| input IIP3 from a two-tone run of the real-number model, parameterised from transistor runs at the same corner | at least -8 | -4.5303 | dBm | ss_cold | -4.5303 | -1.789 | met on the schematic |
| \|model conversion gain - transistor conversion gain\| at the same corner | at most 1 | 0.010249 | dB | ss_cold | 0.00082328 | 0.010249 | met on the schematic |
| double-sideband noise figure, an estimate from .noise and labelled as such | at most 14 | 7.9593 | dB | ss_cold | 5.9197 | 7.9593 | met on the schematic (stretch) |
| LO power at the RF port, into the RF source, under mismatch | at most -45 | -63.593 | dBm | tt sample 1 | -76.974 | -63.593 | met on the schematic (stretch) |
| In - Ip of each side with the LO running, every one of 30 fixed-seed mismatch samples at least half its typical 1.0 mA | at least 0.5 | 1.1121 | mA | tt sample 16 | 1.1121 | 1.5452 | met on the schematic |
| both switch-source nodes V1 over the 30 fixed-seed mismatch samples | at least 0.2, at most 0.6 | 0.48454 | V | tt sample 4 | 0.42388 | 0.48454 | met on the schematic |
| input IIP3 of the worse IM3 product from a two-tone transient of the whole circuit on transistors, 2.51 and 2.515 GHz at -25 dBm each; the locked row iip3 judges the model | at least -8 | -4.4929 | dBm | ss_cold | -4.4929 | -1.7164 | met on the schematic |
| mismatch-free differential IF offset at every corner, which catches a systematic imbalance that the sigma row cannot | at least -5, at most 5 | -0.10847 | mV | ss_cold | -0.10847 | 0.08453 | met on the schematic |
| supply current with EN low and PD low: the generators only | at most 0.6 | 0.48611 | mA | tt | 0.48611 | 0.48611 | met on the schematic |
| supply current with PD high | at most 2 | 0.016872 | uA | tt | 0.016872 | 0.016872 | met on the schematic |
| supply current with PD high, at every corner (ff_hot is the worst) | at most 10 | 0.67077 | uA | ff_hot | 0.009602 | 0.67077 | met on the schematic |
| conversion gain with the LO 3 dB below its nominal 600 mVp, at every corner: the LO buffer must still switch the quad fully | at least 5 | 10.914 | dB | sf_hot loamp=0.708 | 10.914 | 13.077 | met on the schematic |
| conversion gain at the 2 MHz product IF (RF 2.502 GHz, LO 2.5 GHz, -40 dBm), over the 500 ns after a 100 ns lead-in | at least 9 | 12.2 | dB | tt | 12.2 | 12.2 | met on the schematic |
| the same 2 MHz conversion gain against the every-corner gain limit of 5 dB | at least 5 | 11.074 | dB | ss_cold | 11.074 | 12.2 | met on the schematic |
| difference between the 2 MHz gain and the 10 MHz gain (RF 2.51 GHz) of the same run, so the IF path is flat down to the product IF | at most 0.5 | 0.040263 | dB | ss_cold | 0.030697 | 0.040263 | met on the schematic |
| lowest V1 on either side over 20 to 30 ns with the LO running, where the gate lines cross; M1 stays out of deep triode at every LO edge | at least 0.2 | 0.21571 | V | sf_hot temp=-25 vdd=1.35 | 0.21571 | 0.46672 | met on the schematic |
| lowest V1 where the gate lines cross, every one of 30 fixed-seed mismatch samples, so the Vlodc replica's own mismatch cannot pull M1 into deep triode | at least 0.2 | 0.17444 | V | sf_hot temp=-25 sample 19 | 0.17444 | 0.24216 | missed on the schematic |
| current of the Vlodc replica's start-up injector with the mixer running, as a share of the replica mirror's current, over the box at every process corner; the detector must have released it | at most 1 | 1.7546e-05 | % | ss_cold temp=-25 vdd=1.35 | 2.2646e-08 | 1.7546e-05 | met on the schematic |
| the injector's share of the replica mirror's current over the 30 fixed-seed mismatch samples of v1_min_mc | at most 1 | 5.1662e-05 | % | sf_hot temp=-25 sample 16 | 9.6119e-06 | 5.1662e-05 | met on the schematic |
| switch drain headroom, the lowest of min(OUTP, OUTN) - max(V1P, V1N) over 20 to 30 ns; 0.27 V is the on switch's largest vdsat on the schematic (0.171 V at sf_hot, 0.124 V at ss_cold) plus 0.1 V | at least 0.27 | 0.49223 | V | ss_cold | 0.49223 | 0.55468 | met on the schematic |
| Vlodc replica: from the end of a 10 us supply ramp, and again from PD falling, until Vlodc stays within 2% of its settled value, over the box at every process corner; the replica has a state without current, which the start-up generators' rows do not see | at most 5 | 0.6805 | us | sf_hot temp=-25 vdd=1.35 | 0 | 0.6805 | met on the schematic |
| Vrfdcn generator start-up after the supply ramp and after PD falls at the typical corner alone | at most 5 | 0.35029 | us | tt | 0 | 0.35029 | met on the schematic |
| input IIP3 of the real-number model at the slow and cold corner alone | at least -8 | -4.5303 | dBm | ss_cold | -4.5303 | -4.5303 | met on the schematic |
