LO buffer stops switching once its wiring is extracted
======================================================

On the schematic the block bench (``signoff sim signoff/lobuf.toml block_lobuf --schematic``)
gives a gate swing of 0.54 to 0.68 V at the five corners. On the extracted layout
(``signoff run signoff/lobuf.toml``) the swing is 0.62 V at ff_hot and 0.30 V at fs_cold, and
under 20 mV at tt, ss_cold and sf_hot, where the last stage rests at VDD.

Cause: the pair output dp carries 5.7 kohm loads, and the split-bias stage only toggles with
about 0.5 V of swing on it. The extracted wiring adds about 16 fF to dp and 10 fF to each
split-bias gate node, because dp runs from the pair at the axis to the split-bias capacitors
beside the resistor bank, about 30 um away. At tt the dp swing falls from 0.70 V to 0.45 V and the
split-bias output from 1.49 V to 0.95 V, and the pre-drivers then settle at one rail. With the
wiring capacitors removed from the extracted netlist the chain switches again (1.65 V at the last
stage), and with only those of dp removed it still switches (1.60 V).

Fix: open. Moving dp from metal 2 and 3 to metal 4 took its load only from 16.5 fF to 15.6 fF.
The split-bias capacitors have to sit beside the pair, which needs the decode and the replica
start-up moved out of the pair band, or the pair stage needs more bandwidth than 5.7 kohm gives.
The gate_pp row fails until one of these is done.
