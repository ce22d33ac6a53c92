LO sign at exact zero crossings
===============================

A first two-tone record of the model at -25 dBm a tone gave an IIP3 of -3.49 dBm, where the
typical parameter case gives -2.62 dBm, with the two IM3 products 2.3 dB apart (-43.0 and -45.4
dBc). The IF spectrum held lines at 35, 40, 150 and 175 MHz, which no term of the model makes.

Cause: the 5 ps step puts a sample exactly on every LO zero crossing (80 samples a period). There
the computed sine keeps a rounding residue of either sign, so the model's hard LO sign took a
random value for one sample in forty. A first fix that zeroed samples under 1e-12 of the LO peak
still let Icarus and Verilator differ after 260 ns, because the residue grows with the phase and
reached that threshold there. The two IM3 products then differed by 0.1 dB between the
simulators.

Fix: the record driver and the testbench set an LO sample to zero when it is under 1e-9 of the LO
peak, far below the smallest genuine sample at any usable step. Both simulators now give an IIP3
of -2.69 dBm with equal IM3 products (-44.61 dBc).
