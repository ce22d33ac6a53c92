Generator currents moved after extraction at the skewed corners
===============================================================

On the extracted generators the ``block_bias`` bench gave an M1 copy current In of 1.188 mA at
ss_cold, 1.797 mA at ff_hot, 1.437 mA at fs_cold and 1.494 mA at sf_hot, against 1.114, 1.868,
1.316 and 1.595 mA on the schematics (``signoff run signoff/bias.toml`` and ``signoff sim
signoff/bias.toml block_bias --schematic`` at the five corners). At tt both gave 1.493 mA. Ip moved
by up to 7%, from 0.410 to 0.381 mA at fs_cold and from 0.408 to 0.433 mA at sf_hot.

Cause: the kit's models choose their parameters by the width of one finger, but take part of the
corner shift from the total width of the instance. An instance with nf=4 therefore gets the corner
shift of a wider device, while the extracted netlist holds every finger as an instance of its own.
The output diodes are the short devices with the narrowest fingers: xmd of ``petfold_biasn`` has
four fingers of 1.875 um and xmd of ``petfold_biasp`` four of 3 um. With 0.786 V on the gate and
0.9 V on the drain, four separate 1.875 um fingers carry 8% less current than the w=7.5 nf=4
instance at ss_cold and 12% less at fs_cold, and exactly as much at tt. A copy of the two
schematics with each xmd split into four one-finger instances gave the extracted currents within
0.4% at every corner (``signoff sim`` of ``block_bias`` with ``--schematic`` on that copy).

Fix: none was needed. Every row of ``signoff/bias.toml`` holds on the extracted generators, and
In - Ip stays between 0.97 and 1.08 mA, inside the schematic's own spread of 0.90 to 1.19 mA. The
schematics keep nf=4, so a schematic run at a skewed corner reads the corner shift of a wider
diode, and the mixer's rows will move by the same amounts once they simulate the extracted
generators.
