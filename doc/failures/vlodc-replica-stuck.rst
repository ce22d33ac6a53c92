Vlodc replica held a state with almost no current
=================================================

The first Vlodc replica had its cascode at the switch density with its gate on Vlodc, a resistor
of 3.36 kohm under the switch diode for the V1 target, and a long pfet trickling current into
Vlodc as its start-up. In a run of the ``op`` deck at tt, 27 C and 1.35 V it settled with Vlodc at
0.552 V, the target node at 16 mV and V1 at 0.118 V.

Cause: with little current the M1 copy is in triode, and the M3 copy's current through it holds
node sum above the target node. The cascode then has less gate-source voltage than the switch
diode at the same width, the loop gain is below one, and the state is stable. This is the same
zero-current state that the first replica cascode had.

Fix: the cascode is three times the width of the switch diode, and a detector pulls the mirror's
diode down while Vlodc is below 0.5 to 0.75 V. In a run of the ``startup`` deck with Vlodc saved at
ss_cold, -25 C and 1.35 V, Vlodc is within 13 mV of its final value 0.5 us after PD falls, and
still at 0.36 V 1 us after PD falls with the detector's pull-down disabled.
