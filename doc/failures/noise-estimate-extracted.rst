Noise estimate read 18.6 dB on the extracted core
=================================================

Once the core was simulated from its extracted layout and the IF buffer had its input filter, the
``noise`` bench gave 18.6 dB at tt and 22.7 dB at ss_cold, against 11.1 dB before.

Cause: two faults of the estimate, not of the circuit. The loads were found by the name pattern
``.xrl``, which the extraction renumbers away, so their noise was counted at the RF frequency
instead of the IF. The input filter and the 2 pF IF load also make the transfer from the quad
outputs to the IF output about 13 times smaller at 2.51 GHz than at 10 MHz, so the output share
taken at 10 MHz weighed far too much against the source noise taken at 2.51 GHz.

Fix: ``benches/noisefig.py`` finds the loads in the run's netlist as the resistors on OUTP and
OUTN, and the bench measures both transfers with a test current into the quad outputs, by whose
ratio the output share is referred back. The estimate is 6.4 dB at tt and 7.7 dB at ss_cold.
