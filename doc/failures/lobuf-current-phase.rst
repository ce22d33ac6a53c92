Second LO buffer over its current and phase budgets
===================================================

The second LO buffer, a resistor-loaded pair and three split-bias stages, switches the quad over
the whole box, but it draws 2.0 mA at tt on the block bench against 1.4 mA, and the phase of its
gate lines against the LO input has a sigma of 3.6 degrees over 30 seeds at tt against 0.7 degree.
With this buffer's schematic the mixer draws 7.214 mA at tt (``op`` bench), over its 7 mA limit.

With the last stage's pfet at 14 um, each part was fed from its own supply at tt: the pair took
0.34 mA, the three stages 0.23, 0.41 and 0.64 mA, and the Vlodc replica 0.45 mA. The stage currents are almost all the charge of the capacitance they drive, so
they cannot be trimmed without losing the swing at ss and sf, 1.35 V.

The phase follows the delay of each split-bias stage, which moves with the threshold mismatch of
its small nfet biased from VBN. Four stages in series add their spreads.

Without the nmos bias filter (see ``lobuf-startup-drift.rst``) the buffer draws 2.106 mA at tt and
the phase sigma is 2.06 degrees over 30 seeds, and the mixer draws 7.218 mA at tt.

Status: open. The current and the phase sigma both miss their budgets on the schematic. The shorter
chains tried so far are recorded in ``lobuf-cml-chain.rst``.
