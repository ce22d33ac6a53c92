IF buffer layout failed its first checks
=======================================

The first DRC of the drawn IF buffer reported three errors. A later revision, which centres the
sink row on its own finger width, then failed LVS twice.

Cause: ``resistor_implants`` draws rpm 0.2 um beyond the bodies it is given. The core's gate
resistors pass because two rows share one rpm region, but the lone sink-gate resistor of 0.69 um
got rpm 1.09 um wide, under the 1.27 um of rpm.1a. The psdm of the tap strip above the followers
and that of the tap strip below the enable switches were 0.17 um apart, under the 0.38 um of
psdm.1. The stack that ties the sink capacitor's bottom plate to the ring stood 0.05 um from a tap
strip on metal 1, and two VSS shapes that do not touch still need 0.14 um. In the revised sink row,
the metal 2 bridge from the follower rails to the sink rails started at the end of the VDD rail and
shorted IFP and IFN to VDD, and the loop that takes the sink source strips down to the tap walked
the strip positions instead of their nets, so every VSS strip of the sinks was left open.

Fix: the sink-gate resistor's implants are drawn 0.1 um wider on each side of the body, the switch
row moved up by 0.28 um, and the plate stack moved up by 1 um. The bridge now starts 0.4 um past
the follower row, and the loop walks the net list of the sink row.
