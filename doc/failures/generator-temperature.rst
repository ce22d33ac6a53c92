Constant-gm generator drifts with temperature in strong inversion
=================================================================

The first N generator had its loop devices in strong inversion (w=5 l=4, K=4). Its current rose by
a factor of 1.51 from -25 to 70 C, and In - Ip spanned 0.57 to 0.94 mA over the named corners.

Cause: in strong inversion the current follows 1/(mu R^2), and the electron mobility falls faster
with temperature than the hole mobility, so In/Ip moves with temperature.

Fix: the N loop runs in moderate inversion (unit w=10 l=2, K=8), where its current is close to
proportional to absolute temperature and partly offset by the resistor's own coefficient. In rises
by 1.30 from -25 to 70 C, and In - Ip stays between 0.96 and 1.16 mA at tt (bench ``bias``).
