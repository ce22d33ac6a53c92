VLOH from a native follower does not fit at 1.35 V
===================================================

A source follower on nfet_03v3_nvt was tried for the VLOH rail, because it needs no loop. With its
source near 1.1 V the body effect lifts its threshold, so it needs 0.19 V (tt) to 0.27 V (fs_cold)
of gate-source voltage at 1 mA, and its gate would sit above a 1.35 V supply at ss_cold.

Cause: the native device shares the grounded substrate, so the rail voltage appears as body bias.

Fix: VLOH is regulated by a pfet_01v8_lvt pass device and a one-stage error amplifier against the
switch replica, with the decoupling MIM as the dominant pole. The loop has its own stability
testbench (``lostab``) and row.
