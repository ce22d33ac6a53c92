Design review findings
======================

The plan was reviewed before design work, and a second reading of the plan and the specification
added the cases S1 and S2. Each finding is listed with the fix taken, the test or run that covers it
and its state in this release. Rows named in the last column are in ``signoff/petfold.toml`` or its
locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 16 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A CMOS LO buffer drives the quad gates to VDD, so V1 = VDD - Vgs,sw reaches about 0.9 V at
       ff_hot and moves with the supply.
     - serious
     - The last LO stage runs from VLOH, regulated to a switch replica's gate voltage, so the LO
       high level follows the V1 target and not VDD.
     - row v1 over the box at every process corner; op prints vloh_v; row vloh_stability
     - open at 1.35 V (pending)
   * - R2
     - With In - Ip of 0.3 mA the IF clips near -28 dBm and IIP3 lands near -20 dBm.
     - serious
     - In - Ip near 1.0 mA and a load drop near 0.45 V, with the gain held near 11 dB.
     - row iip3 (model, not built); ``make compression`` on transistors puts the input 1 dB point
       at -14.0 dBm (tt) and -14.7 dBm (ss_cold, fs_cold)
     - partly built
   * - R3
     - Small generator devices give a current sigma of 11 to 19%, and the lever In/(In - Ip) starves
       some quads.
     - serious
     - Generator devices of 20 um2 and more with I R of 0.12 V, Ip/In near 0.3.
     - rows quad_mc and v1_mc over 30 seeds
     - met on the schematic
   * - R4
     - In/Ip drifts with temperature, which can starve the quad when cold.
     - serious
     - Ip/In near 0.3 and the generators' N loop in moderate inversion. In, Ip and In - Ip over
       temperature are in the design notes.
     - bench ``bias`` at -25, 27 and 70 C; rows v1 and gain at the cold corners
     - measured
   * - R5
     - The switch-source pole was missing from the gain chain.
     - serious
     - Switches at 21 uA/um give, by hand, gms near 15 mS against C(V1) near 0.2 pF, and the match gain comes
       from an on-chip shunt MIM.
     - rows gain_typ and gain (extracted core not built)
     - met on the schematic at tt
   * - R6
     - A self-extinguishing start-up device has too small a window over the corners.
     - serious
     - A sensing start-up per generator: a detector on the loop's gate node against a starved
       pull-up drives an injector until the loop runs, then leaks only through the long pull-up.
     - rows startup_n and startup_p over the box; planted start-up fault (not built)
     - met on the schematic
   * - R7
     - Release from power-down was not judged.
     - serious
     - The start-up bench pulses PD and prints the release time under the same figure names.
     - rows startup_n and startup_p
     - met on the schematic
   * - R8
     - The start-up bench cannot finish with the LO running.
     - serious
     - The LO is held at DC through its sources in the start-up bench, with a 5 ns step.
     - CI time of each run
     - met
   * - R9
     - EN and PD missed the core and the LO buffer.
     - minor
     - EN low pulls VBN to VSS and VBP to VDD. The LO and IF buffers decode EN and PD.
     - bench modes, rows standby, powerdown_typ and powerdown
     - met on the schematic
   * - R10
     - The headroom argument used the inverter stack.
     - minor
     - The design notes argue the supply range from the quad stack and the output stack.
     - design notes, op at ss_cold
     - written
   * - R11
     - The skewed corners were given reasons they do not have.
     - minor
     - Corner reasons restated from the kit files. DC rows cover the box at every process corner.
     - rows v1, startup_n, startup_p
     - met
   * - S1
     - A generator that starts only after a PD pulse shows a flat output after the ramp, so its ramp
       time prints near zero and the row passes.
     - serious
     - A ramp time counts only if the branch current just before PD rises and at the end of the run
       both exceed half their typical value. A failed check prints 20 us instead of a time.
     - rows startup_n and startup_p (start-up bench)
     - fixed
   * - S2
     - A systematic imbalance (unequal LO coupling, 25 ohm more wiring in one load) shifts every
       sample alike, so the sigma row cannot see it.
     - serious
     - Row offset_nominal holds the mismatch-free offset within 5 mV of both signs at every corner.
       It runs on the schematic now and on the extracted core once that is drawn.
     - row offset_nominal
     - schematic met, layout not built
