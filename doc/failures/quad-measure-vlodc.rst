Quad current measurement found no LO phase on lines centred at Vlodc
====================================================================

After the LO buffer was AC-coupled, every ``op`` run was voided by its post-processing with "only 0
and 0 clean lo phases in the window".

Cause: the quad measurement took an LO phase as one line above 80% of the high level and the other
below 20% of it, both relative to 0 V. The lines now swing about 0.28 V each way around Vlodc, near
0.95 V, so neither line ever falls below 20% of the high level.

Fix: the phases come from LOGP - LOGN, judged against the 10th and 90th percentiles of that
difference, and a swing below 0.1 V fails. The measurement test with a peak coupled onto a rising
edge then read 1.09 mA instead of 1.2 mA, because the peak alone crossed the upper threshold and
counted as the end of a phase. A phase now counts only if it lasts a quarter of the LO period.
