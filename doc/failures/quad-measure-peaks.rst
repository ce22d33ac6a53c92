Quad current measurement found no clean LO phase
================================================

At ss_cold the ``offset`` and ``op`` benches voided their runs, because the quad measurement found
no LO phase with one line above 90% of the high level and the other below 10%.

Cause: the high level was taken as the largest sample, and short peaks coupled back from the quad
lift LOGP above VLOH, while the slow last stage at 1.35 V never reaches 90% of such a peak.

Fix: the high level is the 90th percentile of the upper line, and a phase counts as clean above 80%
and below 20% of it. A test with coupled peaks was added to the measurement tests.
