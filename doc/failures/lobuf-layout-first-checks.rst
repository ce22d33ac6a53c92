LO buffer layout failed its first DRC and LVS
=============================================

The first extraction of the drawn LO buffer joined every port into one net. Once that was mended,
LVS still found the tail switch node and the head switch node each in two pieces and one source of
each pull-down switch open. DRC then reported mcon and licon pairs 0.185 um apart inside tap
strips, implant and LVT gaps of 0.24 to 0.35 um, metal 2 landings closer than 0.14 um to the
neighbouring lines, and split-bias capacitors 1.3 um from each other's bottom plates.

Cause: the mirrored half of the drawing returned the resistor heads with their coordinates in the
wrong order, so the metal 1 of every bank head spread over the whole block. The two source strips
of the tail device meet only in the tail switch, which was drawn with its own two drains apart.
The head switch was drawn as one half on each side, and the halves had no common wire. The
pull-down source was joined to the p-tap from the height of the taller split pair beside it. Cut
arrays centred on a half-grid point round each cut on its own, so the pitch alternates between
0.355 and 0.365 um. Metal 2 to metal 3 stacks of 0.5 um were placed on lines 0.5 um apart. The
Magic deck asks 1.34 um from a capacitor to any metal 3 that is not its own plate.

Fix: the heads are mirrored as whole boxes, a metal 1 bridge joins both tail source strips, the
head rail runs across the axis, and the pull-down source reaches the tap from its own edge. The
block draws its taps and strip contacts with cut arrays that start on the grid and step by an
exact pitch. Implants and LVT markers are bridged where devices sit closer than their spacing
rule, line landings use a metal 2 pad of 0.37 by 0.28 um, and the capacitors stand 1.8 um apart.
DRC and LVS then pass.

With the replica sizes three times larger the replica's n-tap reached the right VSS column and
shorted VDD to VSS. Only the left VSS column now runs down to the replica, whose taps grow to the
right. With all replica sizes three and nine times larger (schematic and script scaled alike),
DRC and LVS pass with no other edit.
