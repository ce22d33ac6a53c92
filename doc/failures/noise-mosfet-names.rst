Noise estimate missed every MOSFET
==================================

The first noise-figure script summed the per-device contributions whose names start with
``onoise_``, and reported 10.2 dB at tt with only the resistors counted.

Cause: ngspice names a MOSFET's contribution ``onoise.m.<path>`` with parts such as ``.id``, while
a resistor's is ``onoise_r.<path>`` with parts such as ``_thermal``.

Fix: both forms are read (11.5 dB at tt once the MOSFETs count), and the script refuses to print a figure unless the device totals add up
to the total output noise within 1%, so a missed device fails the bench.
