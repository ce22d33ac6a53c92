DC level leaked into the LO leakage figure
==========================================

On the simulator's uneven time grid, a 0.4 V DC level across the source resistors moved
lo_leak_dbm by 0.26 to 0.77 dB in the measurement tests.

Cause: the trapezoidal rule on uneven steps does not integrate a cosine to exactly zero over whole
periods, so a large DC level leaks into the projection.

Fix: the window mean is removed before a tone is projected. The error is now below 0.002 dB.
