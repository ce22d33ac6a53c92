Model bench records one step short of their window
==================================================

The first run of the model bench at tt stopped with "the record spans 9.99986e-08 s, shorter than
the 1e-07 s window" on every short transistor run.

Cause: the short runs stopped at the lead-in plus the 100 ns window and asked ngspice to save from
the end of the lead-in. ngspice saves its first point at the first time step after tstart, here
1.4 ps late, so the record never held a whole window. The gain bench does not see this because it
saves from 99 ns and measures from 100 ns.

Fix: every short run saves from 1 ns before its window.
