Bias copies lose current to drain voltage
=========================================

With VBN made by a diode-connected copy of M1 at 1/16 of its width, M1 carried 1.12 mA instead of
1.45 mA, and M3 carried 0.54 mA instead of 0.45 mA, so In - Ip fell to 0.58 mA at tt.

Cause: at 0.15 um both devices have a large drain-induced barrier lowering. The diode sits at
Vds = Vgs (0.75 V for the nfet, 0.9 V for the pfet), while M1 and M3 sit at V1, near 0.33 V.

Fix: the generators were sized against copies of M1 and M3 with their drains held at 0.33 V
(bench ``bias``). In biasp the output device's drain is held near 0.3 V by a folded cascode, which
also stops Ip from following VDD (a plain diode let Ip rise 60% from 1.35 to 1.65 V).
