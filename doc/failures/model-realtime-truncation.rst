Model time truncated in Verilator
=================================

The first Verilator build of the record driver gave a gain of 16.17 dB at -40 dBm with the typical
parameter case (a1 of 4.1, 12.26 dB), against 12.25 dB from Icarus on the same source, and an IIP3
of -6.74 dBm against -2.71 dBm. The Verilator record changed its IF outputs only once every
nanosecond.

Cause: the model took the time in seconds as ``$realtime * 1e-9``. Verilator 5.046 converts
``$realtime`` to a whole number of time units (1 ns) inside that product, so the elapsed time was
zero at every update but the first in each nanosecond and the filter advanced in 1 ns jumps.

Fix: the model copies ``$realtime`` into a real variable before scaling it. Both simulators then
write the same gain (12.2496 dB).
