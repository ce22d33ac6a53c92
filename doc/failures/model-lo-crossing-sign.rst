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

Fix: the model reads an LO difference under 1 uV as a crossing (s = 0). The residue stays many
orders below that over any usable record, and a 600 mV LO at 2.5 GHz spends under 1e-16 s inside the
band. An earlier fix zeroed such samples in the record driver and the testbench, which left every
other user of the model to repeat it, so it was moved into the model, and the driver and testbench
now feed it the plain sampled sine. With the band taken out of a scratch copy of the model, the
testbench fails its offset and IM3 checks (IM3 1.44 dB off at the typical case). Both simulators
give an IIP3 of -2.69 dBm with equal IM3 products (-44.61 dBc).
