Generator current mismatch above its 3% budget
==============================================

The ``bias`` bench over 30 fixed seeds at tt gives a sigma of 5.6% for In and 7.9% for Ip, against
the plan's budget of 3% for each generator.

Cause: VBN must be the gate voltage of an output diode of M1's type and 0.15 um length, so that M1
is a scaled copy, and that small device sets most of the mismatch. About 4 um2 of gate would be
needed for 3%, which means about 1.1 mA in the diode at M1's density. In biasp the lift resistor
and the cascode reference add their own spread, because the 0.15 um pfet's current depends
strongly on its drain voltage.

Fix: none yet. The budget's purpose holds, because In - Ip keeps a sigma of 0.095 mA around
1.08 mA, and rows quad_mc and v1_mc hold for every one of 30 seeds (worst 0.94 mA and 0.227 V).
