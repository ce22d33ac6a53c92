Vlodc disturbed by the start of the LO
======================================

With 1 pF of decoupling on Vlodc, an 18.9 kohm gate-line bias and the resistor target, a run of
the ``op`` deck at ss_cold with its record started at 0 ns showed Vlodc falling from 0.926 V to
0.889 V when the LO started and recovering over about 30 ns. The V1 minimum was 0.192 V over 20 to
22 ns and 0.202 V over 28 to 30 ns, so the bench's window had not settled.

Cause: with the LO held at DC both last-stage outputs rest at VDD. When the LO starts, their
averages fall to about half the supply, both gate lines step down together, and their bias
resistors draw charge from Vlodc. The replica then restored Vlodc slowly, because its loop gain was
close to one while the M1 copy sat near triode.

Fix: the decoupling was cut to 0.25 pF, which alone did not settle the run (V1 minimum 0.197 V
over 20 to 22 ns and 0.207 V over 28 to 30 ns). The gate-line bias was then cut to 15.4 kohm
(3.3 ns with Cc and Cgate) together with the change to a native-diode target, which leaves the
replica loop gain low. In the same kind of run the V1 average over 20 to 22 ns is within 2 mV of
its average over 28 to 30 ns.
