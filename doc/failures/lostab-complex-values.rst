Stability bench printed complex operating values
================================================

The first ``lostab`` deck read VLOH, VBN and VBP from the AC plot and printed them as complex
numbers, which no row can judge.

Cause: after an ``ac`` analysis, node vectors are complex.

Fix: an ``op`` runs before the ``ac``, and the operating values are printed from that plot.
