LO inverter chain loses its gain at 1.35 V
==========================================

The first LO buffer used AC-coupled, self-biased CMOS inverters on VDD ahead of the last stage. At
ss_cold and sf_hot each stage had a gain below one at 2.5 GHz (0.59 Vpp in, then 0.42, 0.29 and
0.23 Vpp), so the quad gates stayed low and V1 fell to 0.05 V. The chain also drew about 1.3 mA
at tt.

Cause: at 1.35 V the inverters' overdrive is small, because the pfet thresholds are high in this
kit, and each stage drives a fan-out near four at 2.5 GHz.

Fix, second round: an nfet_01v8_lvt differential pair with res_high_po loads and a tail from VBN
replaced the first stages, followed by a split-bias inverter whose nfet and pfet gates are biased
from VBN and VBP. The chain now toggles at ss_cold, but the last stage still does not reach VLOH at
1.35 V, and a low crossing of LOGP and LOGN leaves both switches of a side off for a moment and pulls
V1 down. Skewing the pre-driver ratios raised V1 at sf_hot but stopped the chain at ss_cold. The v1
row stays open in ``signoff/pending`` after these two rounds.
