LO lines crossed low at 1.35 V and -25 C
========================================

With the last LO stage at an nfet of 6 um and a pfet of 12 um, a run of the ``op`` deck at tt,
-25 C and 1.35 V gave a rising edge of about 160 ps at the stage output against a falling edge of
about 60 ps. The gate lines crossed near 0.76 V, about 90 mV below Vlodc (0.851 V), and the V1
minimum over 20 to 30 ns was 0.130 V.

Cause: the pfet_01v8 has little overdrive at 1.35 V when cold, and the switch gate's capacitance
grows as the switch turns on, which slows the rising line further.

Fix: the last stage's pfet is 24 um, four times the nfet. The edges are then about equal, and the
V1 minimum at the same point rose to 0.195 V with the other parts of the replica unchanged.
