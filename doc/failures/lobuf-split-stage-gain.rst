Split-bias LO chain short of swing at 1.35 V
============================================

The second LO buffer first had the resistor-loaded input pair followed by two split-bias stages,
the second of them driving the coupling capacitors of the gate lines. On the block bench
(``signoff sim signoff/lobuf.toml block_lobuf --schematic``) with the LO at 300 mVp it gave a gate
swing of 0.32 V at ss_cold and 0.30 V at sf_hot, against 0.43 V at tt, and the buffer drew 1.8 mA
at tt.

Cause: a split-bias stage idles at the generator density, so its gain at 2.5 GHz is its gm over the
capacitance it drives, and most of that capacitance is the next stage's pfet_01v8_lvt gate at
l = 0.35 um and the wiring. Each stage gave a gain of only 1.6 to 1.8 (0.28, 0.51 and 0.80 V peak
to peak at ss_cold). A smaller second stage behind the same pair gave less, and a third stage in
front of an unchanged last stage raised the last stage's input but not its output, because that
stage was then limited by its own load.

Fix: three split-bias stages after the pair, tapered toward a last stage of 10 um nfet and 16 um
pfet. The gate swing is 0.41 to 0.70 V over every process corner at -25 and 70 C and 1.35 and
1.65 V, with the LO at 300 and 600 mVp, and its smallest value is at sf, 70 C, 1.35 V with the LO
at 300 mVp.
