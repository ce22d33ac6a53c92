Testbench check of the widest IF
================================

The testbench check of a 50 MHz IF (RF at 2.55 GHz) read 0.133 dB above the expected amplitude,
while the record driver at the same frequencies gave the gain of the parameters within 0.007 dB.

Cause: the check followed the two-tone check and left the second tone on. Its 15 MHz IF line
holds 1.5 periods in the 100 ns window, so the exact-window DFT does not reject it, and it leaked
into the 50 MHz line.

Fix: the check sets one tone. It now reads -0.005 dB, and a model whose filter is moved down to
150 MHz fails it by 0.20 dB.
