Shorter LO chains without gain at ss, -25 C, 1.35 V
===================================================

Three shorter chains were tried in place of the pair and three split-bias stages, each with the
same input MIMs, Cc, Rb and Vlodc replica, on the block testbench
(``signoff sim signoff/lobuf.toml block_lobuf --schematic``, the LO at 300 mVp for the box points,
``--samples 30`` at tt for the phase). None of them is in the schematic.

.. list-table::
   :header-rows: 1

   * - chain after the input pair
     - gate swing, ss, -25 C, 1.35 V
     - least gate swing over the box
     - worst crossing
     - current at tt
     - phase sigma
   * - second resistor-loaded pair (1.5 kohm, DC-coupled), then an AC-coupled self-biased inverter
       (nfet 6 um, pfet_01v8_lvt 10 um at l = 0.35)
     - 0.057 V
     - 0.057 V
     - under 1 mV
     - 1.35 mA
     - 0.24 degree
   * - split-bias stage (nfet 5 um, pfet 6 um), then a self-biased inverter (8 um, 12 um)
     - 0.19 V
     - 0.19 V
     - under 4 mV
     - 1.62 mA
     - 2.05 degrees
   * - split-bias stage (nfet 5 um, pfet 12 um), then a split-bias last stage (10 um, 16 um)
     - 0.44 V
     - 0.396 V (ss, 70 C, 1.35 V)
     - 35.9 mV (sf, -25 C, 1.35 V)
     - 1.91 mA
     - 1.24 degrees

Cause: a self-biased inverter idles at its own trip point, where both devices run near threshold
at ss, -25 C and 1.35 V. In the second chain its input swung 0.54 V peak to peak there and its
output 0.47 V. A resistor-loaded pair at the budget current swings 0.26 to 0.32 V a side at that
point, because into the last stage's input it can give at most I T / (4 C), about 0.3 V for
0.2 mA and 65 fF. The self-biased stage does centre the lines (duty 0.50 to 0.51), and the pairs
hold the phase, so the two properties needed come from stages that cannot give the gain there.

The split-bias stages give the gain but set the phase spread and the current: a wider pmos in the
middle stage lowered the sigma from 1.61 to 1.24 degrees, while an nmos of 10 um at l = 0.35 lowered
it only to 1.54 degrees. The last stage alone draws about 0.75 mA at tt, against about 0.55 mA for
the charge of its load.

Status: open. The next step is a split-bias last stage whose output level is held at half the
supply by a slow common-mode loop, driven by pairs for the phase, with the current of that loop
and of the pairs checked against the 1.4 mA row.
