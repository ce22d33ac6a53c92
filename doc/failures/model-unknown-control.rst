Model held in power-down by a known EN and PD
=============================================

The first driver run in Icarus wrote both IF outputs at v_pd for the whole record, with EN high and
PD low, and ``benches/spectrum.py`` refused it because the IF amplitude was zero.

Cause: the model tested ``$isunknown({en, pd})``. Icarus 13 returns 1 for that concatenation even
when both bits are known, so every update read the controls as unknown and chose power-down.

Fix: each pin is tested alone, ``$isunknown(en) || $isunknown(pd)``. The testbench checks the
model's decoded mode for X on every sample in Icarus, and drives EN to X and PD to Z to check that
both are read as power-down.
