Model fit refused a circuit that compresses early
=================================================

With the IF sinks of the planted fault (drawn at a quarter of their width), the model bench
stopped at tt and ss_cold with "1 one-tone points lie within 0.5 dB of the smallest level's gain, at
least 2 are needed", so the iip3 row had no figure to judge.

Cause: the fit took a1 and a3 only from one-tone levels within 0.5 dB of the smallest level's
gain, and asked for two of them. That circuit loses 0.86 dB between -30 and -20 dBm at tt, so only
the -30 dBm point was left. The second point served as a check of the cubic, and a1 and a3 are
already fixed by one small level and the two-tone product.

Fix: one small level is enough, and the fit instead refuses a sweep whose smallest level the fitted
cubic bends by more than 0.5 dB. The first version of that check was made at the last point of the
cubic region, where the cubic may bend the gain slightly more than the measured 0.5 dB, and it
stopped the bench at tt on the unchanged circuit ("moves the gain at -15 dBm by -0.52 dB"). The
check is now made at the smallest level, where it belongs.
