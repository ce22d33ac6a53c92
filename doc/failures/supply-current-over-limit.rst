Supply current above 7 mA at tt
===============================

With the first LO buffer and the real generators, the ``op`` bench read 7.41 mA at tt against the
7 mA row.

Cause: the LO buffer drew about 2.4 mA in a study of the buffer alone, and the IF followers 0.6 mA each, on top of the core's
2.9 mA and the generators' 0.49 mA.

Fix: the IF sinks went from w = 20 to 14 um (0.42 mA each), and the current-mode LO buffer replaced
the inverter chain. The ``op`` bench reads 6.40 mA at tt.
