pfet_01v8 threshold grows with length
=====================================

The first transconductor sizing gave M3 a length of 0.35 um for matching. At 10 uA/um that device
needs a source-gate voltage of 1.26 V at tt and 1.35 V at ss_cold (bench ``devices``), which leaves
no gate bias range at 1.35 V.

Cause: the kit's pfet_01v8 has a strong reverse short-channel effect, so its threshold falls as the
channel gets shorter.

Fix: M3 and M4 use the shortest length, 0.15 um, where 0.91 V (tt) and 1.08 V (ss_cold) carry the
same density. Their width was raised to 60 um to hold Ip near 0.45 mA at about 7.5 uA/um.
