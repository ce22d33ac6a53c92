Generator and Vlodc still drifting at the end of the start-up run
=================================================================

With the second LO buffer's schematic in the mixer, ``signoff sim signoff/petfold.toml startup``
over the box failed startup_n at ss, -25 C (1.35 and 1.65 V), ss, 70 C, 1.65 V and fs, -25 C, 1.65 V,
and startup_vlodc at those points and at sf, -25 C, 1.65 V and tt, -25 C, 1.65 V. VBN did not stay
within 2% of its settled value to the end of either window, and after PD fell it settled about
20 mV lower than after the supply ramp at ss, -25 C, 1.35 V (0.815 V against 0.835 V).

The startup testbench holds the LO at DC. The buffer's loads on VBN were then the tail of the pair
and a 20 kohm and 0.2 pF filter node (nb) that biased the nmos gates of the split-bias stages.

Fix: the filter node was removed, and each split-bias nmos gate is biased from VBN through its own
40 kohm resistor, so VBN carries only gate capacitance from the buffer. Every start-up row is met
over the box (``signoff sim signoff/petfold.toml startup --corner tt,ss_cold,ff_hot,fs_cold,sf_hot
--samples 0``), and the longest time is 0.72 us (startup_vlodc at sf, -25 C, 1.35 V). The block
rows did not move: gate swing 0.41 to 0.71 V and duty 0.457 to 0.519 over the box.
