LO inverter chain loses its gain at 1.35 V
==========================================

The first LO buffer used AC-coupled, self-biased CMOS inverters on VDD ahead of the last stage. At
ss_cold and sf_hot each stage had a gain below one at 2.5 GHz (0.59 Vpp in, then 0.42, 0.29 and
0.23 Vpp), so the quad gates stayed low and V1 fell to 0.05 V. The chain also drew about 1.3 mA
at tt.

Cause: at 1.35 V the inverters' overdrive is small, because the pfet thresholds are high in this
kit, and each stage drives a fan-out near four at 2.5 GHz.

Fix: see the LO buffer section of the design notes for the stage that replaced the chain and the
corners where it now switches.
