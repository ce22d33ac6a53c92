V1's minimum under mismatch at sf, -25 C and 1.35 V
===================================================

V1's lowest point, where the gate lines cross, was held only at the five corners without mismatch.
Over the box its worst point is sf, -25 C and 1.35 V, where the ``op`` bench gave 0.2003 V with
the generators as schematics and 0.189 V with them extracted. Over 30 mismatch seeds there
(``signoff sim signoff/petfold.toml op --corner sf_hot --at temp=-25 --samples 30``) V1's minimum
had a sigma of 17.9 mV and fell to 0.151 V, and Vlodc had a sigma of 28 mV.

Cause: most of Vlodc's spread is the replica following the generators. Over the seeds Vlodc
correlates with the quad current In - Ip at 0.84, with a slope of about 230 mV/mA, which is what
it is for. What is left after that slope is taken out, 15 mV, is the replica's own error, and V1's
minimum follows it. The replica copies M1 and M3 at 1/12, one 4 um finger of the nmos and one
5 um finger of the pmos, and their current difference is what sets Vlodc, so the copies' own
mismatch reaches Vlodc amplified by In/(In - Ip). The copies cannot be made longer, because they
must track M1 and M3 at l=0.15 over the corners, so their area grows only with their current.
With Vlodc held by an ideal source at its nominal value, V1's minimum still had a sigma of 9.9 mV
from the core and the generators alone.

Attempts, each run as above over the same 30 seeds (schematic LO buffer):

1. The replica at 1/6 (twice the area and current of every device) with the native target at
   twice its density: Vlodc's own error fell from 15 to 12 mV, V1's minimum rose by 70 mV to
   0.270 V, and the lowest seed was 0.216 V. V1's average over the box reached 0.610 V at fs,
   70 C and 1.65 V, over the 0.6 V limit, and the supply current at tt, -25 C and 1.65 V rose by
   445 uA, which puts tt, 27 C and 1.5 V over 7 mA. Rejected.
2. The replica at 1/12 with the native target at twice its density: V1's minimum 0.274 V and the
   lowest seed 0.208 V, with the generators as schematics. V1's average over the box reached
   0.607 V. Rejected.
3. A capacitor on each V1 node, which holds V1 through the crossing: with the generators
   extracted, 150 fF lifted V1's minimum by 45 mV to 0.235 V for 0.5 dB of gain, but C(V1) of the
   core alone then reached 347 fF at sf_hot against its 300 fF budget. With 150 fF and the
   replica at 1/6 the lowest seed was 0.181 V.

Fix taken: a 90 fF MIM on each V1 node (C(V1) 269 fF at sf_hot, ``signoff run
signoff/core.toml``), the replica at 1/6, and the native target at 4/3 of its density. With the
generators extracted and the LO buffer as a schematic, V1's minimum at the worst point is 0.241 V,
V1's average over the box stays at or under 0.558 V, and over the 30 seeds the sigma of V1's
minimum is 16 mV and Vlodc's own error 15 mV. One seed (16) still falls to 0.187 V: its
generators give 20% less In - Ip than nominal and its replica copies 44% less. The supply current
at tt is 6.93 mA, so the replica cannot grow further within the 7 mA limit, and a larger
target shift would push V1's average over 0.6 V. The row v1_min_mc stays in ``signoff/pending``
with its figure. Sigma(Vlodc) is 26 mV, well over the 8 mV that was aimed at, but 0.81 of it is
the intended following of In - Ip.

Later figure: after the LO buffer's second layout attempt (wider tail, wider split-bias pmos, see
``doc/failures/lobuf-layout-gate-swing.rst``), the petfold run of ``results/signoff_petfold.csv``
(LO buffer schematic, every other block extracted) gives V1's minimum over the box as 0.216 V and
over the 30 seeds as 0.174 V at seed 19, with 10 of 60 values under 0.2 V. The change of the LO
buffer is the only change between the two runs; its effect on V1's minimum has not been analysed.
