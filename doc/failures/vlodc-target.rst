V1 target from the replica current
==================================

V1 at a crossing follows the V1 target that sits under the switch diode of the Vlodc replica. The
first target was a 3.36 kohm resistor with the cascode gate on Vlodc. A run of the ``op`` deck at
tt, -25 C and 1.35 V gave a V1 minimum of 0.195 V, and it was not run at the other corners. The
later attempts were run with ``signoff sim signoff/petfold.toml op`` on the schematic, over the
temperature and supply box of all five corners.

=================================== ======================== ====================================
Target                              Lowest V1 minimum        Miss
=================================== ======================== ====================================
3.36 kohm, cascode gate 1.23 kohm   0.192 V (ss_cold)        v1_min at ss_cold, V1 average
above Vlodc                                                  0.565 V at sf, 70 C, 1.65 V
native diode, w = 10 um             0.197 V (sf, -25 C,      no row
                                    1.35 V)
native diode, w = 8 um              0.217 V (sf, -25 C,      no row, headroom 0.264 V at ss,
                                    1.35 V)                  70 C, 1.35 V
native diode, w = 9 um              0.206 V (sf, -25 C,      no row
                                    1.35 V)
=================================== ======================== ====================================

Cause: with a resistor the target is (In - Ip)/12 times 3.36 kohm, so it followed In - Ip from
0.195 V (tt, -25 C, 1.35 V) to 0.39 V (tt, 70 C, 1.65 V). The copies of M1 and M3 sit at the
cascode's source, and the M1 copy, a 0.15 um device, gave 49 uA at 0.19 V of drain against 70 uA
at 0.3 V. A lower target therefore lowered the replica current and the target again, which both
widened the spread and slowed the settling at ss_cold.

Fix: the cascode gate is lifted 1.23 kohm above Vlodc, so the copies' drains sit near V1's average,
and the target is the gate voltage of a native nfet_03v3_nvt diode. Its voltage moves little with
current and falls as the thresholds fall and the temperature rises, against the rise of In - Ip.
The width of 9 um balances the V1 minimum at sf, -25 C, 1.35 V against the headroom at ss, 70 C,
1.35 V, which are the two box points nearest their bounds.
