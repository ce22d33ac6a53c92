LO buffer stops switching at ss_cold once its wiring is extracted
=================================================================

On the schematic the block bench (``signoff sim signoff/lobuf.toml block_lobuf --schematic``)
gives a gate swing of 0.54 to 0.68 V at the five corners. On the extracted layout of the first cut
(``signoff run signoff/lobuf.toml``) the swing was 0.62 V at ff_hot and 0.30 V at fs_cold, and
under 20 mV at tt, ss_cold and sf_hot, where the last stage rests at VDD.

Cause: the pair output dp carries 5.7 kohm loads, and the split-bias stage only toggles with
about 0.5 V of swing on it. The extracted wiring added about 16 fF to dp and 10 fF to each
split-bias gate node, because dp ran from the pair at the axis to the split-bias capacitors
beside the resistor bank, about 30 um away. At 2.5 GHz the swing on dp is then set by the tail
current against that capacitance rather than by the loads. At ss, -25 C and 1.35 V a second limit
adds to it: an nfet_01v8_lvt threshold near 0.7 V and a pfet_01v8 threshold near 0.8 V (about
9 uA/um at 1.0 V of Vsg, read from a DC sweep at that corner) leave the pre-driver inverters
almost without overdrive at their trip point. They pass only edges that are close to
rail-to-rail, so a split-bias output that falls short of the rails is lost within two stages.

Attempts, each checked with ``signoff run signoff/lobuf.toml`` on the extracted layout:

1. The first cut, as above. Moving dp from metal 2 and 3 to metal 4 took its load only from
   16.5 fF to 15.6 fF.
2. The coupling MIMs moved next to the pair with their bottom plates on dp, the tail widened from
   12 to 17 um, the loads shortened to 5 kohm, and the split-bias pfet widened from 6 to 8.25 um.
   The swing is 0.55 to 0.69 V and the duty 0.52 to 0.55 at tt, ff_hot, fs_cold and sf_hot, and
   dp carries 13.9 fF. At ss_cold the swing is 0.018 V: the split-bias output reaches only
   0.03 to 0.96 V and the pre-drivers rest at one rail. The block's supply current at tt rose from
   1.715 mA (schematic of the first cut) to 1.895 mA (extracted), which would take the mixer's
   supply current at tt over 7 mA with this block extracted.
3. Changes made on a copy of the extracted netlist of attempt 2, run with the block bench at
   ss_cold, tt and sf_hot: a 20 kohm or 50 kohm resistor from each first pre-driver's output to its
   input, to centre the split-bias output on that inverter's trip point (ss_cold swing 0.053 V and
   0.029 V); the pre-driver and split-bias pfets 1.5 times wider (0.001 V); the pre-driver nfets
   as nfet_01v8 (0.001 V); the split-bias nfet at 0.67 and 0.5 times its width (under 5 mV at
   every corner but ff_hot, where the chain then rests at the other rail); the split-bias stage
   1.5 and 2 times wider (0.002 V). None switches at ss_cold, and the last two show how narrow the
   window of the split-bias stage's balance is.

Status: open. The gate_pp and gate_duty rows of ``signoff/lobuf.toml`` stay in
``signoff/pending`` with the figure of attempt 2, and ``signoff/petfold.toml`` runs the LO buffer
as its schematic, on which every row of the mixer is met. The chain after the pair needs a stage
whose output level is set by feedback at every corner (for example each pre-driver split-biased
and AC-coupled, or a CML chain), and its current must come out of the 7 mA budget. That redesign
goes with the LO buffer's input stage and phase-matching work of the I/Q pair.

The resize of attempt 2 is also in the schematic that the mixer runs. In the petfold run of
``results/signoff_petfold.csv`` the supply current at tt is 6.989 mA against 6.929 mA in the run
before it, 11 uA under the 7 mA limit, and V1's minimum over the box fell from 0.243 V to 0.216 V
(the earlier figures are from that run's log, which was not kept in ``results/``).
