Petfold model
=============

``model/petfold.sv`` is a real-number SystemVerilog model of the whole mixer for the chip's
simulations. It converts the RF with a hard-switched LO, limits and bends the converted signal
with the figures of one corner, and gives the IF outputs and the supply current of each mode. The
figures come from a parameter file, one file a corner. ``model/drive.sv`` writes a record of the
model in the format that ngspice's ``wrdata`` writes for the benches, so that
``benches/spectrum.py`` and ``benches/intermod.py`` measure the model exactly as they measure the
transistors.

Ports
-----

========= ========= ===========================================================
Port      Type      Meaning
========= ========= ===========================================================
vdd, vss  real in   supply and ground (V)
rfp, rfn  real in   available RF voltage of each pin (V), half the source EMF
lop, lon  real in   LO pins (V), only the sign of lop - lon is used
en, pd    logic in  static enable and power-down
ifp, ifn  real out  IF outputs (V)
idd       real out  supply current (A)
========= ========= ===========================================================

The parameter ``PARAMS`` names the parameter file (``model/params/tt.txt`` by default) and the
plusarg ``+petfold_params=FILE`` overrides it. A module that instantiates the model with
``PARAMS`` set to ``""`` must name the file at time zero by writing ``parameter_file`` in the
instance, as the record driver does. The model sets ``loaded`` once it has read the file.

Parameter file
--------------

Each line holds a name and a value in SI units, with an optional ``#`` comment after them. Blank
lines and lines that start with ``#`` are skipped. Every name below must be given exactly once.
The model stops the simulation with ``$fatal`` when the file cannot be opened, when a name is
missing, repeated or unknown, when a line holds anything but a name and a value, or when a value
is not a plain decimal number (``1.02V`` is refused). Lines are read up to 1023 characters.

============= ====== ================================================================
Name          Unit   Meaning
============= ====== ================================================================
corner        text   corner the figures were taken at
vdd           V      supply the figures were taken at
a1            V/V    conversion gain, available differential RF to differential IF
a3            1/V^2  cubic coefficient on the converted RF (negative is compressive)
ulim          V      limit of the converted RF
offset        V      differential IF offset
vcm           V      IF common mode in normal operation
v_standby     V      level of both IF outputs with EN low
v_pd          V      level of both IF outputs with PD high
idd_run       A      supply current in normal operation
idd_standby   A      supply current with EN low
idd_pd        A      supply current with PD high
============= ====== ================================================================

Normal operation
----------------

With PD low and EN high, x = rfp - rfn is the available differential RF voltage and s is the sign
of lop - lon (0 when they are equal, so a silent LO converts nothing). The model computes

- u = LPF{(pi/2) x s}, the converted RF, which is A cos(w_if t) for x = A cos(w_rf t),
- ul = u clamped to plus and minus ulim,
- y = a1 ul + a3 ul^3,
- ifp = vss + vcm + (y + offset)/2 and ifn = vss + vcm - (y + offset)/2, with idd = idd_run.

Below the limit, one tone of amplitude A gives an IF amplitude of a1 A + (3/4) a3 A^3, and two
tones of A each give IM3 products of (3/4) |a3| A^3. The IIP3 is then sqrt(4/3 |a1/a3|) in
available volts, and the available power of a tone is A^2/(2 x 100 ohm). The output cannot exceed
a1 ulim + a3 ulim^3 plus the offset.

The low-pass is a second-order Butterworth section at 500 MHz. It is flat within 0.001 dB up to
50 MHz and removes the terms near twice the LO by 40 dB. The model is updated on every change of an
input, and the filter is advanced over the time since the last update by its exact solution for
the drive held over that time. Icarus and Verilator therefore give the same result, and no
internal step is chosen.

A sampled LO converts slightly less than a square wave. At the driver's 5 ps step (80 samples an
LO period) the conversion is 0.004 dB low. A sample that falls exactly on a zero crossing carries
a rounding residue of random sign, so the model reads an LO difference under 1 uV as zero
(s = 0). Any sampled LO can drive the model as it is.

Modes
-----

============ ========= ===================== ============== =================================
PD           EN        IF outputs            idd            Conversion
============ ========= ===================== ============== =================================
low          high      as above              idd_run        yes
low          low       vss + v_standby       idd_standby    none
high         any       vss + v_pd            idd_pd         none
X or Z       any       vss + v_pd            idd_pd         none, with one warning
low          X or Z    vss + v_pd            idd_pd         none, with one warning
============ ========= ===================== ============== =================================

When vdd - vss is below half the parameter
file's vdd, the model is unpowered whatever EN and PD are: both outputs sit at vss and idd is 0.
The outputs are valid from time zero. Mode changes act at once, because the model does not model
start-up, which takes under 0.5 us on the transistors. The filter restarts from zero each time
normal operation begins.

Record driver
-------------

``petfold_drive`` feeds the model from the sources of ``benches/match.inc`` and ``benches/lo.inc``.
Each RF half has an EMF of amplitude vemf = sqrt(200 P), where P is the available power of a tone,
and the model's rfp and rfn are half of emfp and emfn. The LO pins carry 0.3 loamp V peak each in
antiphase. The inputs change every step. The record holds ``time ifp ifn emfp emfn`` and a row
every step from start_ns to stop_ns, both included, each read half a step after the inputs changed.
A missing required plusarg stops the run with a message and a non-zero exit.

============== =========== ===================================================
Plusarg        Default     Meaning
============== =========== ===================================================
+params=FILE   required    parameter file of the model
+record=FILE   required    record to write
+prf_dbm=R     -40         available power of each tone (dBm)
+tones=N       1           1 or 2
+frf1=F        2.51e9      first tone (Hz)
+frf2=F        2.515e9     second tone (Hz)
+flo=F         2.5e9       LO (Hz)
+loamp=R       1           LO amplitude against 0.3 V a pin
+start_ns=R    99          first row (ns)
+stop_ns=R     200         last row and end of the run (ns)
+step_ps=R     5           input and row step (ps)
+en=B          1           EN, 0 or 1
+pd=B          0           PD, 0 or 1
+vdd=R         file's vdd  supply (V)
============== =========== ===================================================

For example, a two-tone record at -25 dBm for ``benches/intermod.py``::

    iverilog -g2012 -o build/model/drive.vvp model/petfold.sv model/drive.sv
    vvp -n build/model/drive.vvp +params=model/params/tt.txt +record=build/model/twotone.txt \
        +tones=2 +prf_dbm=-25 +stop_ns=300

With the typical test case (``tests/cases/model_pass_typical.txt``, a1 of 4.1 and a3 of -50) the
-40 dBm record gives 12.2496 dB in ``benches/spectrum.py gain``, 0.006 dB under 20 log10(a1), and
the two-tone record gives an IIP3 of -2.69 dBm in ``benches/intermod.py``, 0.07 dB under the
-2.62 dBm of the parameters because the fundamentals are compressed by 0.15 dB. Icarus and
Verilator write the same figures.

Testbench
---------

``model/tb_petfold.sv`` reads the parameter file that the model read with its own reader and
computes every expected value from it. It drives the model at a 5 ps step and checks:

=============================== ===================================================== ==========
Check                           Expected                                              Tolerance
=============================== ===================================================== ==========
PD high from time zero          v_pd on both outputs and idd_pd at the first sample  exact
silent RF                       ifp - ifn = offset on every sample                    1e-12 V
one tone at ulim/30 and ulim/3  a1 A + (3/4) a3 A^3 at 10 MHz                         0.05 dB
offset and common mode, tones   mean over whole periods                               1 uV
two tones at ulim/6 each        a1 A + (9/4) a3 A^3 at 10 and 15 MHz                  0.05 dB
IM3 at 5 and 20 MHz             (3/4) abs(a3) A^3                                     0.2 dB
50 MHz IF at ulim/30            a1 A + (3/4) a3 A^3                                   0.05 dB
tone at 10 ulim                 peak of ifp - ifn within a1 ulim + a3 ulim^3 and the  1e-12 V
                                offset, and reaching it
EN and PD at 00, 01, 10, 11     levels and idd of the mode on every sample            exact
back to normal                  ifp - ifn = offset at the first sample, then the tone 0.05 dB
EN at X, PD at Z (Icarus only)  v_pd and idd_pd                                       exact
vdd at 0.45 of the file's vdd   vss on both outputs, idd 0                            exact
vss at 0.1 V                    offset and common mode above vss                      1 uV
every sample                    no NaN or infinity, no X on the model's mode          
=============================== ===================================================== ==========

The amplitudes come from an exact-window DFT of ifp - ifn over 100 ns (200 ns for two tones),
which holds whole periods of every line. Any failed check is printed and counted, and the run then
ends with ``$fatal``, so both simulators exit non-zero.

``make model-test`` builds the testbench and the driver with ``iverilog -g2012`` and with
``verilator --binary --timing -Wall`` (products under ``build/model/``), runs the testbench in both
on every ``tests/cases/model_pass_*.txt`` and every file in ``model/params/``, and reads a driver
record back with ``benches/spectrum.py`` in each. Each ``tests/cases/model_fail_*.txt`` file
names on its ``# expect:`` line the message with which the model must stop, and the target fails
unless both simulators stop with it. A file that does not exist must stop the model too. The
target fails when a simulator is missing, and ``make test`` runs it.

================================== ========================================================
Case                               Contents
================================== ========================================================
model_pass_typical.txt             a1 4.1, a3 -50, ulim 0.15, offset 0.2 mV, typical currents
model_pass_expansive.txt           a3 +30 and a negative offset, every value unlike the above
model_fail_missing.txt             no ulim
model_fail_garbled.txt             a line ``a3 = -50``
model_fail_unit.txt                a value ``1.02V``
================================== ========================================================

In Icarus 13 one testbench run takes about 7 s and in Verilator 5.046 about 0.3 s, after a build
of about 23 s. The whole target takes about 1 minute on one core. It also passes with the Debian
packages of Icarus 12.0 and Verilator 5.032.

Limits of the model
-------------------

The model has no noise, no LO leakage, no dependence on the LO amplitude or the supply within the
powered range, no frequency response beyond its filter and no second-order terms. It does not model
start-up or the transition between modes. Its figures hold at the corner of the parameter file.
The parameter files come from the mixer with the LO buffer from its schematic, so at ss_cold the
model converts where a mixer with the drawn LO buffer does not.
