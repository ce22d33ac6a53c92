Core layout broke when the devices were resized
===============================================

With a trial set of sizes (M1 and M2 at 40 um in 10 fingers, M3 and M4 at 72 um, the switches at
64 um in 16 fingers, loads of 3.5 um and gate resistors of 30 um), the drawn core shorted OUTP to
V1P and failed DRC at the capacitors.

Cause: the capacitor columns were placed from the length of the gate resistors, so shorter
resistors and a wider quad brought the columns over the straps and the n-tap strip.

Fix: the columns are placed outside the widest row, its straps and the loads, and the gate
resistors are placed under the columns from their outer edge. The trial sizes and a second set
(M1 and M2 at 36 um in 12 fingers, the switches at 40 um in 10 fingers) then passed DRC and LVS.
The rails need a finger of about 2.2 um or more in the quad, which carries four rails.
