LO gate lines cross away from Vlodc at the skewed corners
=========================================================

With the three split-bias stages of the second LO buffer, both gate lines share a duty above Vlodc
of 0.458 to 0.520 over the box, and the level where they cross sits up to 33 mV from Vlodc, against
a target of 25 mV. The worst points are sf at 1.35 V (duty 0.46, crossing 22 to 23 mV off) and fs
at -25 C and 1.65 V (duty 0.52, crossing 33 mV off with the LO at 600 mVp).

Cause: each split-bias output settles where its average equals the pfet gate voltage at the nfet's
idle current, which is not half the supply. The pfet's share of the last stage sets which way the
duty leans. A pfet of 12 um instead of 16 um moved the worst crossing to 27 mV at sf, 70 C and
1.35 V but cut the gate swing there to 0.39 V, and 20 um moved it to 51 mV at fs. A weak
cross-coupled inverter pair on the stage 3 outputs made no difference, because the duty error is
shared by both sides.

Without the nmos bias filter the worst crossing is 31.6 mV, at the same point.

Status: open. The crossing misses its 25 mV target on the schematic. The output
level of the last stage needs to be referred to half the supply rather than to the pfet's own
gate voltage.
