Load array failed DRC when its units were widened
=================================================

When the loads went from 473 to 299 ohm, the first redraw kept the array of two series pairs a side
and widened each unit to w = 5.73 um, l = 4.0 um. ``signoff run signoff/core.toml`` then reported
24 vias outside metal 2 and 6 metal 1 spacing errors around the output rails.

Cause: ten units of 5.73 um made the load row about 63 um wide, wider than the transistor rows, so
the OUTP and OUTN straps beside the rows ran under the load heads.

Fix: each load is four units of w = 2.85 um, l = 9.25 um in parallel, in the order ABBA ABBA with a
dummy at each end. The row keeps the width it had at 473 ohm, and the core passes DRC and LVS.
