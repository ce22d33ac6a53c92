Petfold datasheet
=================

Petfold is a 2.5 GHz double-balanced down-conversion mixer for the low-IF receiver of a radio
microcontroller. It is built on SKY130 and runs from a 1.35 to 1.65 V rail. The mixer uses folded
switching with current reuse. A complementary inverter transconductor (M1 to M4) shares its bias
current with a folded NMOS switching quad, so the quad carries only the difference In - Ip and its
res_high_po loads drop little DC, while the signal current is set by the sum of both
transconductances. An RF input at 2.51 GHz and an LO at 2.5 GHz give a 10 MHz IF, which leaves
through DC-coupled source followers. The IP contains its own bias generators and LO buffer and
needs only the supply, the LO, the static EN and PD pins and an external input match.

Block diagram
-------------

::

                RFP  RFN        external series coils (Q of 8) to the 50 ohm source halves
                 |    |
   VBN, VBP --> petfold_gm      M1, M2 nfet_01v8_lvt, M3, M4 pfet_01v8,
                 |V1P |V1N      MIM coupling and shunt, 20 kohm gate bias
   LOP, LON --> petfold_lobuf --> LOGP, LOGN --> petfold_quad    M5 to M8 nfet_01v8_lvt,
                (CMOS on VDD, AC-coupled gate lines                |OUTP |OUTN   res_high_po loads
                 biased at Vlodc from a switch replica)          petfold_ifbuf --> IFP, IFN
   petfold_biasn --> VBN        constant-gm generator with start-up  (1 pF input filter,
   petfold_biasp --> VBP        constant-gm generator with start-up   nfet_01v8_lvt followers)
   EN, PD (static) --> every block

   petfold_core = petfold_gm + petfold_quad, the drawn block

The LO buffer drives each quad gate line through a MIM capacitor, and the lines are biased from
Vlodc, a level made by a scaled replica of the switches. The lines therefore cross near Vlodc at
any supply, which holds the switch-source node V1 between 0.2 and 0.6 V without common-mode
feedback. The design notes (``doc/design_notes.rst``) give the sizing and the reasons behind it.

Pins
----

========= ========= ============================================= ==================================================
Pin       Direction Level or signal                               Function
========= ========= ============================================= ==================================================
VDD       supply    1.35 to 1.65 V                                supply of every block
VSS       supply    0 V                                           ground, substrate
RFP, RFN  input     2.51 GHz, differential, AC-coupled on chip    RF input, 0.8 pF of shunt MIM on each pin
LOP, LON  input     2.5 GHz, 600 mV peak differential,            LO input into the LO buffer
                    AC-coupled on chip
IFP, IFN  output    10 MHz differential, DC-coupled               IF output from nfet_01v8_lvt source followers
EN        input     static CMOS, VDD or VSS                       high for normal operation, low for standby
PD        input     static CMOS, VDD or VSS                       high for power-down, overrides EN
========= ========= ============================================= ==================================================

The IF common mode is 0.45 V at tt and lies between 0.30 V (ss_cold) and 0.66 V (ff_hot) over the
corners. These levels are from the model-params run (``model/params/CORNER.txt``, mixer, no
mismatch). Every testbench drives EN and PD through 1 kohm, and both RF and LO pins sit at the DC level of
their sources (0 V). Another DC level on the RF or LO pins has not been simulated.

Modes
-----

==== ==== =============================================================================
PD   EN   State
==== ==== =============================================================================
low  high normal operation
low  low  standby: the generators run, VBN is at VSS and VBP at VDD, LO and IF buffers off
high any  power-down: every branch is cut
==== ==== =============================================================================

EN and PD are decoded by static CMOS gates inside each block, and there is no logic. Releasing PD
restarts both generators and the Vlodc replica through their start-up circuits, as a supply ramp
does. In standby and power-down the followers' sinks are off, and the IF outputs carry no signal.

When EN rises with the LO running, the IF reaches its full amplitude within the times below
(``make wake``, ``results/wake.txt``, the LO buffer from its schematic and the other blocks
extracted). The wake time is the start of the first 100 ns window after EN from which every window
is within 0.5 dB of the settled amplitude. At ss_cold the IF stays more than 80 dB under its
settled amplitude for the first 200 ns.

======= ========= ============================ ============================
corner  wake time shortfall 100 to 200 ns      shortfall 300 to 400 ns
======= ========= ============================ ============================
tt      200 ns    0.55 dB                      0.002 dB
ss_cold 400 ns    82 dB                        0.70 dB
======= ========= ============================ ============================

Operating conditions
--------------------

The figures in this datasheet hold under the conditions below, which are those of every
testbench.

=================== ========================================================================
Condition           Value
=================== ========================================================================
supply              1.35 to 1.65 V, 1.5 V typical
temperature         -25 to 70 C, 27 C typical
RF                  2.51 GHz, from two 50 ohm halves in antiphase (100 ohm differential),
                    each through a series coil of 3.6 nH with a Q of 8 at 2.51 GHz
RF level            -40 dBm available for the gain, two tones of -25 dBm for the IIP3
LO                  2.5 GHz, 600 mV peak differential at the pins from two 50 ohm halves,
                    and 3 dB weaker (425 mV peak) for the row on the weak LO
IF                  10 MHz, and 5 to 20 MHz in the two-tone runs
IF load             1 kohm between IFP and IFN, 2 pF from each of them to VSS
=================== ========================================================================

Power is the available power of the differential source, and gain is the differential IF
amplitude over the available differential RF amplitude, which is half the differential EMF. The
coil belongs to the testbench and never to the IP. The IF path is DC-coupled, and no run has
measured the response below 5 MHz.

The corners combine process, supply, temperature and passives as follows:

=========== ======= ======= ============ =========
Corner      Process Supply  Temperature  Passives
=========== ======= ======= ============ =========
tt          tt      1.5 V   27 C         typical
ss_cold     ss      1.35 V  -25 C        high
ff_hot      ff      1.65 V  70 C         low
fs_cold     fs      1.65 V  -25 C        typical
sf_hot      sf      1.35 V  70 C         typical
=========== ======= ======= ============ =========

The rows on V1 and on start-up also run every process corner at -25 and 70 C and at 1.35 and
1.65 V. In this kit the skewed corners move thresholds only, and the fs files raise the NMOS
threshold while they lower the PMOS threshold magnitude, the opposite of their label.

Sources and runs
----------------

Every figure names the run that made it and its source. The sources are these:

- **extracted layout**: one drawn block simulated from its extracted layout, capacitance only,
  in that block's own testbench.
- **mixer**: the whole circuit with the core, both generators and the IF buffer from their
  extracted layouts and the LO buffer from its schematic, with estimated wire loads between the
  blocks. With the drawn LO buffer in its place, the mixer fails the gain row at ss_cold, where
  that buffer does not switch, and the supply current row at tt (see Open items).
- **model**: the real-number SystemVerilog model (see below).

The runs are these:

===================== ======================================================================== ==================================
Run                   Command                                                                  Record
===================== ======================================================================== ==================================
petfold run           ``signoff run signoff/petfold.toml``                                     ``results/signoff_petfold.csv``,
                                                                                               ``results/signoff_petfold.md``
core, lobuf, bias and ``signoff run signoff/NAME.toml``, one drawn block alone                 ``results/signoff_NAME.csv``,
ifbuf runs                                                                                     ``results/signoff_NAME.md``
make compression      the gain bench at RF levels from -40 to -5 dBm at tt, ss_cold, ff_hot    ``results/compression.txt``
                      and fs_cold
make offset-seeds     the offset bench over 300 mismatch seeds at tt                           ``results/offset_seeds.txt``
model-params run      ``make model-params``, the model bench at the five corners, one after    ``results/model.txt``,
                      the other                                                                ``model/params/CORNER.txt``
make model-sweep      the model's record driver with two tones from -40 to -5 dBm at tt        ``results/model_twotone_sweep.txt``
make twotone-spectrum the twotone bench at tt and the model with the same tones                ``results/twotone_spectrum_tt.txt``
make licon15          rule licon.15 (npc round each poly contact by 0.1 um) in the five drawn  printed by ``make test``
                      blocks, which the sign-off DRC does not check
===================== ======================================================================== ==================================

The petfold run and the four block runs in ``results/`` are those of ``make test`` on a clean
clone at 2026-12-25 00:10 UTC, copied by ``make record``, with their verdicts in
``results/verdicts.txt``. The sign-off tool calls the state of every row of the petfold run "met on
the schematic" because the LO buffer is not extracted there. The other records ran on the same
netlists as the petfold run, and each names them in its first line.

Performance
-----------

Typical is tt at 1.5 V and 27 C. Worst is the least favourable figure over the five corners, and
for V1 and start-up over every process corner across the temperature and supply box. Rows on 30
seeds are mismatch samples with fixed seeds 1 to 30.

.. list-table::
   :header-rows: 1
   :widths: 24 16 10 16 11 15 8

   * - Figure
     - Limit
     - Typical
     - Worst
     - Source
     - Run and bench
     - State
   * - conversion gain
     - at least 9 dB at tt, 5 dB at every corner
     - 12.17 dB
     - 10.89 dB (sf_hot)
     - mixer
     - petfold run, gain
     - met
   * - gain with the LO 3 dB weaker
     - at least 5 dB
     -
     - 10.91 dB (sf_hot)
     - mixer
     - petfold run, gain
     - met
   * - gain at the 2 MHz IF
     - at least 9 dB at tt, 5 dB at tt and ss_cold
     - 12.20 dB
     - 11.07 dB (ss_cold)
     - mixer
     - petfold run, lowif
     - met
   * - 2 MHz gain against the 10 MHz gain of the same run
     - within 0.5 dB
     - 0.031 dB
     - 0.040 dB (ss_cold)
     - mixer
     - petfold run, lowif
     - met
   * - input 1 dB compression point
     - none
     - -12.22 dBm
     - -13.56 dBm (ss_cold)
     - mixer
     - make compression
     - measured
   * - IIP3, two tones on transistors
     - at least -8 dBm
     - -2.26 dBm
     - -4.49 dBm (ss_cold)
     - mixer
     - petfold run, twotone
     - met
   * - IIP3, two tones on the model
     - at least -8 dBm
     - -2.38 dBm
     - -4.53 dBm (ss_cold)
     - model
     - petfold run, model
     - met
   * - model gain against transistor gain
     - within 1 dB at every corner
     - 0.005 dB
     - 0.010 dB (ss_cold)
     - model against mixer
     - petfold run, model
     - met
   * - IF offset sigma, 30 seeds
     - at most 15 mV
     - 2.52 mV
     -
     - mixer
     - petfold run, offset
     - met
   * - IF offset sigma, 300 seeds
     - none (the limit is on 30 seeds)
     - 2.68 mV
     - -8.06 mV (seed 49)
     - mixer
     - make offset-seeds
     - measured
   * - IF offset without mismatch
     - within 5 mV of zero
     - 0.013 mV
     - -0.108 mV (ss_cold)
     - mixer
     - petfold run, offset
     - met
   * - V1, average with the LO running
     - 0.2 to 0.6 V over the box
     -
     - 0.336 to 0.566 V
     - mixer
     - petfold run, op
     - met
   * - V1, lowest at the LO crossings
     - at least 0.2 V over the box
     -
     - 0.216 V (sf, -25 C, 1.35 V)
     - mixer
     - petfold run, op
     - met
   * - V1, lowest at the LO crossings, 30 seeds at sf, -25 C, 1.35 V
     - at least 0.2 V
     -
     - 0.174 V (seed 19)
     - mixer
     - petfold run, op
     - open
   * - replica start-up injector, share of the mirror current
     - at most 1% over the box and 30 seeds
     -
     - 5.2e-5 %
     - mixer
     - petfold run, op
     - met
   * - switch drain headroom
     - at least 0.27 V at 1.35 V
     -
     - 0.492 V (ss_cold)
     - mixer
     - petfold run, op
     - met
   * - supply current, LO running
     - at most 7 mA at tt
     - 6.989 mA
     -
     - mixer
     - petfold run, op
     - met
   * - standby current (EN low)
     - at most 0.6 mA at tt
     - 0.486 mA
     -
     - mixer
     - petfold run, modes
     - met
   * - power-down current (PD high)
     - at most 2 uA at tt, 10 uA at every corner
     - 0.017 uA
     - 0.67 uA (ff_hot)
     - mixer
     - petfold run, modes
     - met
   * - start-up, Vrfdcn generator
     - at most 5 us
     -
     - 0.58 us (sf, -25 C, 1.35 V)
     - mixer
     - petfold run, startup
     - met
   * - start-up, Vrfdcp generator
     - at most 5 us
     -
     - 0.42 us (ss, -25 C, 1.35 V)
     - mixer
     - petfold run, startup
     - met
   * - start-up, Vlodc replica
     - at most 5 us
     -
     - 0.68 us (sf, -25 C, 1.35 V)
     - mixer
     - petfold run, startup
     - met
   * - In - Ip per side, 30 seeds
     - at least 0.5 mA
     -
     - 1.11 mA
     - mixer
     - petfold run, offset
     - met
   * - V1 over 30 seeds
     - 0.2 to 0.6 V
     -
     - 0.424 to 0.485 V
     - mixer
     - petfold run, offset
     - met
   * - DSB noise figure, an estimate from .noise (stretch)
     - at most 14 dB
     - 6.7 dB
     - 8.0 dB (ss_cold)
     - mixer
     - petfold run, noise
     - met
   * - LO leakage at the RF port, 30 seeds (stretch)
     - at most -45 dBm
     -
     - -63.6 dBm
     - mixer
     - petfold run, offset
     - met
   * - DRC and LVS of every drawn block
     - zero errors, a match
     -
     -
     - extracted layout
     - core, lobuf, bias and ifbuf runs; make licon15
     - met
   * - V1 of the core alone
     - 0.2 to 0.6 V
     - 0.462 V
     - 0.422 to 0.528 V
     - extracted layout
     - core run
     - met
   * - C(V1) of the core alone
     - at most 300 fF
     - 178.6 fF
     - 269.4 fF (sf_hot)
     - extracted layout
     - core run
     - met
   * - LO buffer gate swing
     - at least 0.4 V
     - 0.616 V
     - 0.018 V (ss_cold)
     - extracted layout
     - lobuf run
     - open
   * - LO buffer gate duty
     - 0.35 to 0.65
     - 0.538
     - none at ss_cold
     - extracted layout
     - lobuf run
     - open
   * - generator In - Ip
     - 0.75 to 1.3 mA
     - 1.078 mA
     - 0.968 mA (ss_cold)
     - extracted layout
     - bias run
     - met
   * - IF buffer gain
     - at least -3 dB
     - -2.48 dB
     - -2.91 dB (ss_cold)
     - extracted layout
     - ifbuf run
     - met
   * - IF follower current
     - at least 0.44 mA
     - 0.702 mA
     - 0.456 mA (ss_cold)
     - extracted layout
     - ifbuf run
     - met

The noise figure is an estimate from .noise with the switches held at the two levels of the
running LO, because ngspice has no periodic noise analysis. It omits the noise folded down from
the LO harmonics and reads low. The stretch rows gate nothing.

LO level
~~~~~~~~

The gain holds within 1 dB of its value at the full LO level (600 mVp differential, loamp 1) down
to the levels below, from ``results/lo_sensitivity.txt`` (make lo-sensitivity, mixer with the LO
buffer from its schematic). loamp is the open-circuit level of both LO sources. The 1.5 kohm
source stands for the output resistance of a divider that drives the buffer.

========== ======================= =======================
Corner     least loamp, 50 ohm     least loamp, 1.5 kohm
========== ======================= =======================
tt         0.2                     0.3
ss_cold    0.3                     0.4
ff_hot     0.2                     0.2
fs_cold    0.2                     0.3
sf_hot     0.3                     0.3
========== ======================= =======================

At loamp 0.5 (300 mVp) the gain is 10.9 to 13.1 dB over the five corners from either source. At
ss_cold through 1.5 kohm it falls to -7.7 dB at loamp 0.3, so the least level there is loamp 0.4.
The drawn LO buffer has not been run in this sweep.

Open items
----------

``signoff/pending`` lists the open items, and CI prints it. The petfold run meets every locked row.
V1's lowest point under mismatch at sf, -25 C and 1.35 V is 0.174 V at seed 19, with 10 of 60
values under 0.2 V (``doc/failures/v1-minimum-mismatch.rst``). The drawn LO buffer does not switch
at ss_cold on its extracted layout, so the mixer runs it from its schematic
(``doc/failures/lobuf-layout-gate-swing.rst``). The supply current at tt is 6.989 mA against the
7 mA limit with the LO buffer from its schematic, and fails that limit with the drawn LO buffer.

Two budgets of the design plan are not met and are not rows of the specification. The
generators' current mismatch has a sigma of 4.3% for In and 7.3% for Ip against a budget of 3%
(``results/bias_seeds.txt``, generators extracted),
and the IF buffer draws 1.41 mA against a budget of 1.0 mA. The design notes give both figures and
their reasons. The limits on In - Ip over 30 seeds and on the total supply current are met.

Plots
-----

.. image:: gain_compression.png

Conversion gain against the available RF power at tt, ss_cold and ff_hot, from
``results/compression.txt`` (make compression, mixer).

.. image:: corners.png

Conversion gain and two-tone IIP3 at each corner against their limits. The transistor figures are
from ``results/signoff_petfold.csv`` (petfold run, mixer) and the model's from
``results/model.txt`` (model-params run).

.. image:: twotone_spectrum.png

Differential IF spectrum at tt with two tones of -25 dBm, the model against the transistors, from
``results/twotone_spectrum_tt.txt`` (make twotone-spectrum). The tones at 10 and 15 MHz agree
within 0.02 dB and the IM3 products at 5 and 20 MHz within 0.5 dB. The model applies its cubic to
the converted IF, so it also puts the sum products (35 and 40 MHz) and the third harmonics (30 and
45 MHz) at the IF, about 6 dB above those of the transistors. It has no fifth-order term, and the
transistors' lines at 25 and 50 MHz, at -102 and -110 dBV, are missing from it. A user of the
model should not read it beyond the tones and their IM3 products.

.. image:: offset_histogram.png

IF offset over 300 mismatch seeds at tt, from ``results/offset_seeds.txt`` (make offset-seeds,
mixer).

.. image:: core_layout.png

The drawn core, 93.7 um by 77.8 um, drawn by ``make picture`` from the layout that
``layout/core.py`` writes. The design notes describe its arrangement.

``make plots`` redraws the first four plots with ``doc/plots.py`` from the files in
``results/``. The script stops with a message on a missing or garbled file instead of drawing an
empty plot.

Model
-----

The real-number SystemVerilog model ``petfold`` (``model/petfold.sv``) stands in for the IP in
the chip's simulations and in records too long for transistors. ``doc/model.rst`` is its full
description, and this section gives it in brief.

======== ========= =======================================================
Port     Type      Meaning
======== ========= =======================================================
vdd, vss real in   supply and ground (V)
rfp, rfn real in   available RF voltage of each pin (V), half the source EMF
lop, lon real in   LO pins (V), only the sign of lop - lon is used
en, pd   logic in  static enable and power-down, as on the IP
ifp, ifn real out  IF outputs (V)
idd      real out  supply current (A)
======== ========= =======================================================

The model holds one corner at a time, read at time zero from a parameter file of ``name value``
lines in SI units. The files ``model/params/CORNER.txt``, one for each of the five corners, are
written by ``make model-params`` from short transistor runs of the model bench at that corner.
The parameter files come from the mixer with the LO buffer from its schematic, so at ss_cold the
model converts where a mixer with the drawn LO buffer does not.
The module parameter ``PARAMS`` (``model/params/tt.txt`` by default) or the plusarg
``+petfold_params=FILE`` names the file, and a missing, repeated, unknown or malformed entry stops
the simulation.

=========== ====== ===============================================================
Parameter   Unit   Meaning
=========== ====== ===============================================================
corner      text   corner the figures were taken at
vdd         V      supply the figures were taken at
a1          V/V    conversion gain, available differential RF to differential IF
a3          1/V^2  cubic coefficient on the converted RF (negative is compressive)
ulim        V      limit of the converted RF
offset      V      differential IF offset
vcm         V      IF common mode in normal operation
v_standby   V      level of both IF outputs with EN low
v_pd        V      level of both IF outputs with PD high
idd_run     A      supply current in normal operation
idd_standby A      supply current with EN low
idd_pd      A      supply current with PD high
=========== ====== ===============================================================

In normal operation, with x = rfp - rfn and s the sign of lop - lon, the model computes

- u = LPF{(pi/2) x s}, the converted RF, where LPF is a second-order Butterworth low-pass at
  500 MHz that is flat within 0.001 dB to 50 MHz,
- ul = u clamped to plus and minus ulim,
- y = a1 ul + a3 ul^3,
- ifp = vss + vcm + (y + offset)/2 and ifn = vss + vcm - (y + offset)/2, with idd = idd_run.

For two small tones the cubic gives an IIP3 of sqrt(4/3 abs(a1/a3)) in available volts, and a tone
of amplitude A has an available power of A^2/(2 x 100 ohm). With EN low both outputs sit at
v_standby and idd is idd_standby, and with PD high they sit at v_pd and idd is idd_pd. An unknown
EN or PD reads as power-down with a warning, and a supply below half the file's vdd gives outputs
at vss and no current. Start-up is not modelled. The model has no noise, no LO leakage and no
dependence on the LO level or on the supply within the powered range.

The record driver ``petfold_drive`` (``model/drive.sv``) feeds the model one or two RF tones and
the LO from the sources of the testbenches and writes ``time ifp ifn emfp emfn`` rows, which
``benches/spectrum.py`` and ``benches/intermod.py`` read as they read ngspice records. In Icarus
Verilog:

.. code-block:: sh

   iverilog -g2012 -o build/model/petfold_drive.vvp model/petfold.sv model/drive.sv
   vvp -n build/model/petfold_drive.vvp +params=model/params/tt.txt \
       +record=build/model/twotone.txt +tones=2 +prf_dbm=-25 +stop_ns=300
   python3 benches/intermod.py --file build/model/twotone.txt

``make model-sweep`` ran the driver at tt over the level of two tones (``results/model_twotone_sweep.txt``):

======== ========= ============== ============== =========
Level    IF tone   IM3 low        IM3 high       IIP3
======== ========= ============== ============== =========
-40 dBm  18.2 mV   -75.4 dBc      -75.4 dBc      -2.31 dBm
-35 dBm  32.3 mV   -65.4 dBc      -65.4 dBc      -2.31 dBm
-30 dBm  57.2 mV   -55.3 dBc      -55.3 dBc      -2.33 dBm
-25 dBm  100.5 mV  -45.2 dBc      -45.2 dBc      -2.38 dBm
-20 dBm  172.4 mV  -34.9 dBc      -34.9 dBc      -2.53 dBm
-15 dBm  271.0 mV  -23.9 dBc      -23.9 dBc      -3.07 dBm
-10 dBm  334.8 mV  -14.6 dBc      -14.5 dBc      -2.75 dBm
-5 dBm   365.2 mV  -10.0 dBc      -10.8 dBc      0.00 dBm
======== ========= ============== ============== =========

The IF tone is the mean amplitude of the two tones. Up to -20 dBm the products grow 3:1 with the
level and the intercept stays within 0.25 dB of its small-signal value. At -15 dBm the peak of the
two tones (0.159 V) nears ulim (0.171 V at tt, the turning point of the cubic), and above it the
clamp acts, so the intercept computed at -15 dBm and above is no longer an IIP3.

In Verilator the same driver is built with
``verilator --binary --timing --top-module petfold_drive model/petfold.sv model/drive.sv`` and
takes the same plusargs. ``make model-test`` runs the model's self-checking testbench
(``model/tb_petfold.sv``) in both simulators.

Regenerating the figures
------------------------

====================================== ==========================================================
Command                                Effect
====================================== ==========================================================
``make layout``                        writes the GDS of the five blocks, needed by every run below
``signoff run signoff/petfold.toml``   the petfold run, after which ``make record`` copies its table
``make compression``                   ``results/compression.txt``, 52 CPU-minutes
``make offset-seeds``                  ``results/offset_seeds.txt``, 74 CPU-minutes
``make crossings``                     ``results/crossings.txt``, 50 CPU-minutes
``make lo-sensitivity``                ``results/lo_sensitivity.txt``, 94 CPU-minutes
``make model-params``                  ``model/params/`` and ``results/model.txt``, 48 CPU-minutes
``make model-sweep``                   ``results/model_twotone_sweep.txt``
``make twotone-spectrum``              ``results/twotone_spectrum_tt.txt``, 2 CPU-minutes
``make plots``                         the four plots in ``doc/``
====================================== ==========================================================

The CPU-minutes are the single-threaded run time of each target's simulations, summed by
``benches/runtimes.py`` over its run folder, from the runs that wrote the present records. Those
runs shared 8 cores with one another, so on a free machine they take less. The sweeps run
``JOBS`` simulator processes at a time (3 unless set). The model's targets read
``model/params/tt.txt``, which ``make model-params`` writes.
Every seed is fixed, and a repeated run gives the same figures.
