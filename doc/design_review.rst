Design review findings
======================

The plan was reviewed before design work, and a second reading of the plan and the specification
added the cases S1 and S2. The first cut was then reviewed with runs of its own testbenches and a
few more conditions (F1 to F5), and the reworked LO path of the plan by hand (C1 to C6). The
mixer signed off with its core drawn was reviewed against its records (G1 to G6), and the plan for
the drawn blocks gave M4. The drawn blocks were then run over the box (H1 to H5), and the plan for
the second LO buffer was checked by hand (L1 to L5). Each finding is listed with the fix taken, the test or run that covers it
and its state in this release. Rows named in the last column are in ``signoff/petfold.toml`` or its
locked limits, unless another configuration is named.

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
     - First fixed with a regulated rail VLOH for the last stage, which F1 showed to be the wrong
       quantity. Replaced by AC-coupled gate lines biased at Vlodc from a switch replica.
     - row v1 over the box at every process corner; op prints vlodc_v
     - met on the extracted core
   * - R2
     - With In - Ip of 0.3 mA the IF clips near -28 dBm and IIP3 lands near -20 dBm.
     - serious
     - In - Ip near 1.0 mA and a load drop near 0.45 V, with the gain held near 11 dB.
     - row iip3 on the ``model`` bench; project row iip3_transistor on the ``twotone`` bench;
       planted fault ifbuf_sink_per_finger
     - met on the model and on the extracted core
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
     - rows gain_typ and gain on the extracted core; row cv1 of ``signoff/core.toml`` holds C(V1)
       under 0.3 pF
     - met on the extracted core
   * - R6
     - A self-extinguishing start-up device has too small a window over the corners.
     - serious
     - A sensing start-up per generator: a detector on the loop's gate node against a starved
       pull-up drives an injector until the loop runs, then leaks only through the long pull-up.
     - rows startup_n and startup_p over the box; planted fault startup_injector
     - met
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
     - row offset_nominal, on the extracted core
     - met on the extracted core
   * - F1
     - The LO lines crossed low, so V1 fell to 0.09 V at every edge at tt, -25 C and averaged
       0.048 V at sf_hot, -25 C, 1.35 V. With the LO at DC both lines sat at VSS.
     - serious
     - The last stage runs from VDD and drives each gate line through a MIM Cc. The lines are biased
       through res_high_po from Vlodc, made by a switch replica at the crossing's density, so they
       cross near Vlodc and rest there with the LO at DC. VLOH and its regulator are gone.
     - rows v1 over the box, v1_min at every corner, startup_vlodc over the box
     - met on the extracted core
   * - F2
     - The gain hung on the LO level (2.3 dB at ss_cold with the LO 3 dB weaker).
     - serious
     - AC-coupled lines switch the quad fully once the last stage toggles, whatever the LO level.
     - row gain_weak_lo (loamp 0.708) at every corner
     - met on the extracted core
   * - F3
     - The transistor IIP3 missed -8 dBm, and the one-tone 1 dB point did not predict it.
     - serious
     - The IM3 was made in the IF followers, which detected the envelope of the quad's LO-frequency
       ripple and nearly cut off at ss_cold. A 1 pF filter at each quad output, followers at
       0.6 mA and loads of 299 ohm fixed it (``doc/failures/im3-follower-envelope.rst``).
     - project row iip3_transistor on the ``twotone`` bench at every corner; row iip3 on the
       ``model`` bench, whose cubic is fitted to a short transistor two-tone; planted fault
       ifbuf_sink_per_finger, which brings the follower IM3 back
     - met on the extracted core and on the model
   * - F4
     - The gain margin at ss_cold was 1.7 dB on the schematic, before extraction.
     - serious
     - The LO rework restored the gain at the slow corners. The rows run on the extracted core.
     - rows gain_typ and gain on the extracted core
     - met on the extracted core
   * - F5
     - The supply current was split wrongly between the LO path and the quad.
     - minor
     - The ``lobuf`` bench gives each block its own supply source with the core as the LO buffer's
       load. The design notes give the current by block.
     - bench ``lobuf``; row idd
     - met
   * - C1
     - V1's average is its plateau, V1,cross + A - dVgs, which exceeds 0.6 V at 1.65 V with
       A = 0.4 V.
     - serious
     - Cc sized for A near 0.28 V at 1.5 V. The ``op`` bench prints V1's minimum beside its average.
     - rows v1 and v1_min
     - met on the extracted core
   * - C2
     - With the gates above the rail the on switch's drain is the tight stack at sf_hot and 1.35 V.
     - serious
     - Loads of 299 ohm keep the load drop near 0.44 V at sf_hot. The replica copies of M1 and M3
       sit at V1's average. ``op`` prints the drain headroom.
     - project row headroom at ss_cold and sf_hot; rows gain and iip3_transistor at sf_hot
     - met on the extracted core
   * - C3
     - The gate amplitude formula was off by a factor of 2.
     - minor
     - A = VDD Cc / (2 (Cc + Cgate)) is used, and A is measured on the ``op`` waveform.
     - design notes, ``op`` waveform at tt, fs_cold and sf_hot
     - checked on the schematic
   * - C4
     - An 11 ns gate-line bias time constant would bias the 20 to 30 ns averages.
     - minor
     - Rb (Cc + Cgate) is 3.3 ns, and Vlodc's own decoupling is kept small.
     - ``op`` and ``offset`` windows; a run with the record from 0 ns at ss_cold
     - checked on the schematic
   * - C5
     - The supply budget rested on F5's misreading.
     - minor
     - Budget restated by block from the ``lobuf`` bench.
     - row idd
     - met
   * - C6
     - The two-tone run budget was half of what the transient costs.
     - minor
     - Tones at 2.51 and 2.515 GHz in a 200 ns window after 100 ns of lead-in.
     - CI time of each run
     - about 2 minutes a corner on the extracted core
   * - G1
     - The IF path is DC-coupled and must be flat down to the 2 MHz product IF, and no testbench
       measured below 5 MHz.
     - minor
     - The ``lowif`` bench runs RF tones at 2.502 and 2.51 GHz together and measures the 2 MHz and
       10 MHz gains over one 500 ns window after a 100 ns lead-in.
     - project rows gain_2mhz_typ, gain_2mhz and flatness_2mhz at tt and ss_cold
     - met in the petfold run of ``results/signoff_petfold.csv``
   * - G2
     - ``signoff/core.toml`` ran three of the five corners.
     - minor
     - Every configuration of kind analog lists all five corners.
     - ``signoff/core.toml``, ``lobuf.toml``, ``bias.toml``, ``ifbuf.toml``
     - met
   * - G3
     - V1's minimum was held only at the five corners without mismatch. At sf, -25 C and 1.35 V it
       was 0.2003 V, and under mismatch Vlodc had a sigma of 25 mV from the replica's small copies.
     - serious
     - A 90 fF MIM on each V1 node, the replica copies at 1/6 of M1 and M3, and a denser native
       target (``doc/failures/v1-minimum-mismatch.rst``, with three recorded attempts).
     - project rows v1_min over the box and v1_min_mc over 30 seeds at sf, -25 C, 1.35 V
     - open: v1_min met over the box (0.216 V); v1_min_mc in ``signoff/pending`` (0.174 V at seed 19)
   * - G4
     - The replica's start-up detector trips between 0.5 and 0.75 V, and no record showed the
       injector off at the running Vlodc of the same corner or under mismatch.
     - serious
     - The ``op`` bench drives copies of the injector and of the mirror diode from the block's own
       det and top nodes and prints the injector's share of the mirror current.
     - project rows injector_off over the box and injector_mc over 30 seeds
     - met in the petfold run of ``results/signoff_petfold.csv``
   * - G5
     - The noise estimate held the switches at tt's gate levels at every corner.
     - minor
     - The ``noise`` bench runs the top level, reads the corner's own Vlodc and gate amplitude from a
       first transient, and then holds the gate lines at those levels.
     - row nf_dsb
     - met in the petfold run of ``results/signoff_petfold.csv``
   * - G6
     - Several figures in the documents had no recorded run, some conditions were stated more
       widely than they were run, the 300-seed offset record held 599 of 600 side values, and the
       README's first command failed on a fresh clone.
     - minor
     - ``make record`` keeps the table and verdict of every configuration; the block currents and
       generator mismatch have make targets that record their commands and CPU times; ``make`` and
       ``make test`` install the Python packages and draw the layouts first.
     - the records in ``results/``; the CI run on a clean clone
     - met: every record in ``results/`` names its command and netlists, and those of the mixer ran
       with the core, both generators and the IF buffer extracted. The 300-seed record now holds 600
       of 600 side values (``make offset-seeds``); the run that held 599 was not repeated on its own
       netlists, so the cause of the missing value was not found.
   * - M4
     - Once a leaf carries its layout key the testbenches simulate its extraction, so a planted
       fault that patches only the schematic would fail LVS instead of its row.
     - serious
     - Both circuit faults patch the schematic and the layout script alike and rebuild the
       layouts (``build = "make layout"``).
     - faults startup_injector (fails startup_n) and ifbuf_sink_per_finger (fails iip3)
     - both caught in the petfold run of ``results/verdicts.txt``, with the generators and the IF buffer extracted
   * - H1
     - The drawn LO buffer gave 0.018 V of gate swing at ss, -25 C, 1.35 V and 0.106 V at ss, 70 C,
       1.35 V, points that its rows did not run, since they ran at the five corners only.
     - serious
     - A second design with the level of every stage set by the generators was made on the
       schematic. It switches over the box but misses its crossing, current and phase budgets, so
       it is not in the product. The buffer's rows move onto the box with the design that meets
       them.
     - ``signoff/lobuf.toml`` rows gate_pp and gate_duty at the five corners, on the extracted
       block; ``doc/failures/lobuf-second-design.rst``
     - open: the first design is still the one drawn, its swing and duty rows are pending at
       ss_cold, and the rows do not yet run over the box
   * - H2
     - CI took 2836 s on 8 cores and 290 CPU-minutes against 30 minutes. The two faults alone took
       957 s, because each reran its row at every corner and box point.
     - serious
     - Each fault is aimed at a row of its own at one corner (startup_n_typ, iip3_ss_cold), the RF
       step of the long benches is 10 ps where the figures moved by under 0.1 dB
       (``results/step_comparison.txt``), the level and seed sweeps are make targets, and CI
       prints each bench's share and the CPU time.
     - the CI run on a clean clone
     - open: ``.ci/run`` took 1363 s and 142 CPU-minutes on 8 cores on the clean clone of the
       recorded run (``results/verdicts.txt``), but 3064 s and 320 CPU-minutes on a clean clone of
       the same benches on a slower machine (2026-12-25), where the gain deck at tt alone took
       183 s against the 59 s of ``results/step_comparison.txt``
   * - H3
     - The mixer drew 6.989 mA at tt with the LO buffer's schematic, and the drawn buffer draws
       about 0.18 mA more than its schematic, so the mixer would go over 7 mA once the buffer is
       extracted.
     - serious
     - The mixer's rows run on the buffer's schematic until a buffer that meets its budget is
       drawn. The buffer's own current at tt (1.4 mA) and a stretch row on the mixer at 6.8 mA come
       with that design.
     - row idd at tt; ``results/block_currents.txt``
     - open: the drawn buffer is not yet in the mixer's rows
   * - H4
     - The two gate lines shared a duty above Vlodc of 0.48 to 0.61 over the box, so they crossed
       away from Vlodc, which sets V1's minimum.
     - serious
     - A row on the level at which the lines cross, against Vlodc, comes with the second design,
       whose own crossing is still 31.6 mV off (``doc/failures/lobuf-shared-duty.rst``).
     - rows v1_min over the box and v1_min_mc
     - open: no row yet on the crossing, and v1_min_mc is pending
   * - H5
     - ``layout/lobuf.py`` is 912 lines, since it draws its own cuts, taps and rails beside the
       helpers of ``layout/draw.py``.
     - minor
     - The second design's script is to use the shared helpers.
     - reading
     - open: the first design's script is still the one drawn
   * - L1
     - A duty shared by both gate lines moves their crossing by about 16 mV for each 1%, so a shared
       duty of 0.40 puts V1's minimum about 0.1 V lower at sf, -25 C, 1.35 V.
     - serious
     - The crossing within 25 mV of Vlodc at every box point, as a row with the second design.
     - ``doc/failures/lobuf-shared-duty.rst``
     - open: as H4
   * - L2
     - A resistor-loaded pair swings I R only while w R C is small. The first design's pair had
       5 kohm and about 30 fF drawn, so its swing fell with its tail at ss_cold.
     - serious
     - The second design's loads are 1.3 kohm, and its block testbench prints the swing of every
       stage, so a stage that loses its gain at a box point shows where the chain stops.
     - ``doc/failures/lobuf-split-stage-gain.rst``
     - open: the stage swings are printed only by the second design's testbench
   * - L3
     - A budget of 1.3 mA cannot hold the chain and a larger replica within the locked 7 mA.
     - serious
     - The buffer's budget is 1.4 mA with its replica, and V1's minimum is to be won first at the
       crossing, with the replica growing only within 6.8 mA.
     - ``doc/failures/lobuf-current-phase.rst``
     - open: the second design draws 2.106 mA at tt on its schematic
   * - L4
     - The 300 mVp least level does not meet the divider of an I/Q pair, whose output resistance is
       about 1.5 kohm a side.
     - serious
     - The level sweep runs from 50 ohm and 1.5 kohm sources. A gain row at 300 mVp comes with the
       second design.
     - ``make lo-sensitivity`` (``results/lo_sensitivity.txt``)
     - open: on the LO buffer's schematic the gain at loamp 0.5 is 10.9 to 13.1 dB at every corner
       from both sources, and the least level is loamp 0.4 at ss_cold through 1.5 kohm; the drawn
       buffer is not yet in the sweep
   * - L5
     - The box rows, the phase over the seeds and the 300 mVp gain rows add at least 45 CPU-minutes
       to CI.
     - serious
     - The new rows are to run on the short block bench, and CI prints each bench's share.
     - the CI run on a clean clone
     - open: CI took 142 CPU-minutes in the recorded run (320 on the slower machine of H2) without
       the buffer's new rows, which come with the second design
   * - D1
     - The documents gave the gain, supply current and model rows as met without saying that they
       fail with the drawn LO buffer.
     - serious
     - Stated in the datasheet, model notes, README and pending list.
     - reading
     - open: ``petfold-lobuf-extracted``
   * - D2
     - The sign-off DRC does not check licon.15 (npc round each poly contact by 0.1 um), so a short
       npc in a drawn block passes sign-off.
     - serious
     - The LO buffer's start-up row carries npc 0.1 um past its last gate contact, and
       ``layout/licon15.py`` checks the rule in the five drawn blocks.
     - ``make licon15`` in ``make test``; ``tests/test_licon15.py`` with the planted fault
       ``tests/faults/lobuf_npc_short.patch``
     - met in the five drawn blocks
