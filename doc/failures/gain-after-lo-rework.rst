Gain fell to 9.8 dB with the current-mode LO buffer
===================================================

After the LO buffer's pre-driver was replaced, the ``gain`` bench at tt fell from 11.1 to 9.8 dB,
within 0.8 dB of the 9 dB row.

Cause: the new last stage gives LO edges near 160 ps and a duty near 56%, so the switches spend
more of each period with both sides on.

Fix: the input match was retuned. The on-chip shunt MIM went from 1.15 to 0.8 pF and the coil from
2.9 to 3.6 nH, which raises the voltage gain of the match. The ``gain`` bench then gives 12.1 dB at
tt, and ``make compression`` still puts the input 1 dB point at -14.0 dBm.
