Petfold design notes
====================

Petfold is a folded-switching down-conversion mixer with current reuse. Each side of the
transconductor is a complementary pair: M1 (nfet_01v8_lvt) sinks In from the switch-source node V1
and M3 (pfet_01v8) sources Ip into it, both driven by the same RF input through separate MIM
coupling capacitors. The difference In - Ip flows through the folded NMOS quad and its res_high_po
loads, so the loads drop little DC while the signal current is the sum (gmn + gmp) v_rf. The
technique and its equations are from "Low-voltage folded-switching mixer with current-reuse in
0.18 um CMOS" (sections 2, 3, 5 and 6). Every figure below names the bench and corner that made it.
Unless a table says otherwise, the figures are from ``signoff/petfold.toml``, in which the core is
simulated from its extracted layout (capacitance only) and the other blocks from their schematics
with estimated wire loads between the blocks.

Blocks and ports
----------------

=============== ============================================== ==============================================
Cell            Ports                                          Contents
=============== ============================================== ==============================================
petfold         VDD VSS RFP RFN LOP LON IFP IFN EN PD          top level and the ``cw*`` wire-load estimates
petfold_core    VDD VSS RFP RFN VBN VBP LOGP LOGN OUTP OUTN    petfold_gm and petfold_quad
                V1P V1N
petfold_gm      VDD VSS RFP RFN VBN VBP V1P V1N                M1 to M4, coupling and shunt MIM, gate resistors
petfold_quad    VDD VSS V1P V1N LOGP LOGN OUTP OUTN            M5 to M8, both RL
petfold_lobuf   VDD VSS LOP LON LOGP LOGN VBN VBP EN PD        LO buffer on VDD, gate-line coupling and bias,
                                                               Vlodc replica
petfold_biasn   VDD VSS EN PD VBN                              constant-gm generator for Vrfdcn
petfold_biasp   VDD VSS EN PD VBP                              constant-gm generator for Vrfdcp
petfold_ifbuf   VDD VSS OUTP OUTN IFP IFN VBN EN PD            input filter MIM, nfet_01v8_lvt followers and
                                                               sinks
=============== ============================================== ==============================================

The ports are those of the plan.

Modes
-----

======== ======== =========================================================================
PD       EN       State
======== ======== =========================================================================
low      high     normal operation
low      low      standby: generators run, VBN at VSS and VBP at VDD, LO and IF buffers off
high     any      power-down: every branch cut
======== ======== =========================================================================

EN and PD are decoded by static CMOS gates inside each block. Releasing PD restarts both
generators through their sensing start-up, exactly as a supply ramp does. In standby and
power-down the Vlodc replica carries no current, so Vlodc and both gate lines discharge toward
VSS.

Supply range
------------

Two stacks set the lowest supply. The gate lines are AC-coupled, so their high level is not
limited by a rail, and the quad's limit is the drain of the switch that is on. VDD must exceed
RL (In - Ip) + Vdsat of the switch + V1 + the IF peak. The output needs RL (In - Ip) + Vgs of the
follower + Vdsat of its sink, with room for the IF swing. SKY130's thresholds are high (an
nfet_01v8_lvt at 0.15 um needs 0.68 V for 10 uA/um at tt, ``devices`` bench), so at 1 V neither
stack fits. At 1.35 V the ``op`` bench gives a switch drain headroom of 0.573 V at ss_cold and
0.593 V at sf_hot, where the switch that is on has a vdsat of 0.124 V and 0.171 V (schematic).
The output stack needs the load drop of 0.31 to 0.39 V, 0.56 to 0.70 V for the follower and about
0.15 V for the sink, with the IF peak on top. It fits at 1.35 V, and the sink's drain margin there
is what limits the IF swing. The M1 and M3 stack itself does not limit the
supply, because the two devices are biased separately through their own coupling capacitors.

Why nfet_01v8_lvt in the transconductor
---------------------------------------

M1 and M2 carry about 1.45 mA each at 30 uA/um (w = 48 um, l = 0.15 um), where the low-threshold
device needs a gate bias near 0.78 V (``startup`` bench, vbn_v at tt). The regular nfet_01v8 needs
0.78 V at tt, 0.1 V more for the same density (``devices`` bench). That extra bias would come out of the generator's headroom at
1.35 V, and the same device type biases the IF sinks, whose drain sits at the bottom of the output
stack. The low threshold also lets M1 stay saturated with V1 near 0.3 V.

How the pfet_01v8 length was chosen
-----------------------------------

The pfet_01v8 in this kit has a strong reverse short-channel effect, so its threshold falls as the
channel gets shorter. The ``devices`` bench gives the source-gate voltage for 10 uA/um at
Vsd = 1.0 V:

========== ========= =========
Length     tt        ss_cold
========== ========= =========
0.15 um    0.91 V    1.08 V
0.18 um    1.03 V    1.16 V
0.25 um    1.15 V    1.27 V
0.35 um    1.26 V    1.35 V
0.50 um    1.35 V    1.43 V
========== ========= =========

At ss_cold the supply is 1.35 V, so only the shortest lengths leave the generator room to set VBP.
M3 and M4 use 0.15 um and a width of 60 um, for about 7.5 uA/um at Ip = 0.45 mA. Inside the
generators and the LO buffer, where no device has to match M3, pfet_01v8_lvt at 0.35 um or more is
used instead.

Generator currents over temperature
-----------------------------------

The ``bias`` bench holds copies of M1 and M3 with their drains at 0.33 V and their gates fed
through the same 20 kohm resistors, and reads their currents from the real generators:

=========== ========= ========= =========== ========
Condition   In        Ip        In - Ip     Ip/In
=========== ========= ========= =========== ========
tt, -25 C   1.269 mA  0.310 mA  0.959 mA    0.245
tt, 27 C    1.493 mA  0.415 mA  1.078 mA    0.278
tt, 70 C    1.649 mA  0.489 mA  1.160 mA    0.296
ss_cold     1.114 mA  0.215 mA  0.899 mA    0.193
ff_hot      1.868 mA  0.802 mA  1.066 mA    0.429
fs_cold     1.316 mA  0.410 mA  0.906 mA    0.311
sf_hot      1.595 mA  0.408 mA  1.187 mA    0.256
=========== ========= ========= =========== ========

In rises by 30% from -25 to 70 C and Ip by 58%, so In/Ip moves by 18%. With Ip/In near 0.3 that
moves In - Ip by 21%, and In - Ip stays between 0.90 and 1.19 mA over the named corners. The N loop
runs in moderate inversion, where its current is close to proportional to absolute temperature,
which cut its spread between the temperature ends from 1.51, measured on an earlier strong-inversion
loop in a study of the generator, to 1.30.

The generators use unit devices of 20 um2 and more and an I R of about 0.12 V. The ``bias`` bench
over 30 fixed mismatch seeds at tt with both generators extracted (``make bias-seeds``,
``results/bias_seeds.txt``) gives a sigma of 0.064 mA (4.3%) for In, 0.030 mA (7.3%) for Ip and
0.074 mA for In - Ip, which includes the mismatch of the M1 and M3 copies themselves. The 3% budget of the plan is not met, because VBN is the gate voltage of a 0.15 um output diode that must match M1, and
3% would need about 1.1 mA in that diode. The budget's purpose holds: In - Ip stays above 0.5 mA
at three sigma, and rows quad_mc and v1_mc check every one of 30 seeds.

LO path
-------

The LO pins are coupled into an nfet_01v8_lvt differential pair with res_high_po loads and a tail
from VBN, which keeps its gain at 1.35 V. A split-bias inverter follows, with its nfet and pfet
gates coupled separately and biased from VBN and VBP, then two pre-drivers and the last stage, all
on VDD. The last stage drives each quad gate line through a MIM coupling capacitor Cc, and each
line is biased from the node Vlodc through a res_high_po Rb. The lines therefore cross near Vlodc
whatever the supply, and V1 at a crossing is Vlodc less the switch's Vgs at (In - Ip)/2.

=================================== ============ ==================================================
Quantity                            Value        Source
=================================== ============ ==================================================
Cc                                  76.6 fF      6 x 6 um cap_mim_m3_1, the kit's model at typical
Cgate (two switch gates and wiring) 0.14 pF      by hand, with the 30 fF estimate ``cwlogp``
A = VDD Cc / (2 (Cc + Cgate))       0.265 V      formula at 1.5 V
A, measured at tt                   0.282 V      ``op`` waveform, schematic
A, measured at fs_cold (1.65 V)     0.319 V      ``op`` waveform, schematic
A, measured at sf_hot (1.35 V)      0.253 V      ``op`` waveform, schematic
Rb                                  15.4 kohm    w = 0.35 um, l = 14.5 um, the kit's model equations
Rb (Cc + Cgate)                     3.3 ns       from the two lines above
=================================== ============ ==================================================

The measured A is a quarter of the span between the 10th and 90th percentiles of LOGP - LOGN over
20 to 30 ns of the ``op`` record (schematic). It is above the formula because a switch that is off
has less gate capacitance than the estimate. The last stage's pfet is four times its nfet, so that
the rising edge keeps up with the falling one at ss_cold. A slow rising edge makes the lines cross
low and pulls V1 down at every edge.

Vlodc replica
~~~~~~~~~~~~~

Vlodc is the V1 target plus the switch's Vgs at the crossing's current density. A replica makes it
without an amplifier:

========== ================================ ===================================================
Device     Ratio or size                    Role
========== ================================ ===================================================
xmrn       M1 at 1/6 (w = 8 um, 2 fingers)  sinks In/6 from node sum, gate on VBN
xmrp       M3 at 1/6 (w = 10 um, 2 fingers) sources Ip/6 into sum, gate on VBP
xmcas      three times xmsw (w = 48 um)     cascode that holds sum near V1's average
xmpd, xmpo 1:1 (w = 32 um, l = 0.5 um)      mirror the difference (In - Ip)/6 into Vlodc
xrs        about 0.6 kohm                   lifts the cascode gate about 0.1 V above Vlodc
xmsw       two switches at 1/6 (w = 16 um)  diode at the crossing's density, (In - Ip)/2 a switch
xmnat      nfet_03v3_nvt, 13.5 by 0.8 um    diode whose gate voltage is the V1 target
========== ================================ ===================================================

These ratios follow the sizes of M1, M3 and the switches, and must be rescaled with them. The
copies' drains sit at node sum, near V1's average rather than at the crossing level, because a
0.15 um device loses current quickly once its drain falls toward the crossing. The V1 target is the
gate voltage of a native diode. It moves little with the replica current and falls as the
thresholds fall and as the temperature rises, so it works against the rise of In - Ip.

The copies were first drawn at 1/12. Their own mismatch reaches Vlodc amplified by In/(In - Ip),
and at 1/12 it left V1's minimum under 0.2 V in some mismatch seeds at sf, -25 C and 1.35 V. The
copies cannot be made longer, since they must track M1 and M3 at 0.15 um over the corners, so only
more current buys them area. At 1/6 the replica draws about 0.4 mA at tt, and the native target
runs at 4/3 of the density that a plain rescale would give, which lifts V1 by about 20 to 40 mV.
A 90 fF MIM on each V1 node in the core holds V1 through the crossings. The attempts and their
figures are in ``doc/failures/v1-minimum-mismatch.rst``.

The replica also holds a state with almost no current, in which the M1 copy is in triode. A
detector pulls the mirror's diode down while Vlodc is below its trip point (0.5 to 0.75 V over the
corners, below the lowest running Vlodc of 0.845 V). In a run of the ``startup`` deck with Vlodc
saved at ss_cold, -25 C and 1.35 V, on the schematic, Vlodc is within 13 mV of its final 1.010 V 0.5 us after PD
falls. In the same run with the detector's pull-down disabled, Vlodc was still at 0.36 V 1 us
after PD fell.

Vlodc has only 0.25 pF of MIM. With the LO held at DC both last-stage outputs rest at VDD, so when
the LO starts both lines step down together and draw charge from Vlodc. A small capacitor lets the
replica restore Vlodc inside the testbenches' 20 ns lead-in. In a run of the ``op`` deck at ss_cold
with the record started at 0 ns, on the schematic, the average of V1 over 20 to 22 ns is within 2 mV of its average
over 28 to 30 ns. The replica has no amplifier loop, so there is no stability testbench for it.

Operating point
~~~~~~~~~~~~~~~

``signoff sim signoff/petfold.toml op --corner tt,ss_cold,ff_hot,fs_cold,sf_hot``, averages and
extremes over 20 to 30 ns with the LO running:

=========== ========== ========== ========== ========== ========== ==========
Corner      V1 avg     V1 min     Vlodc      Headroom   In - Ip    Supply
=========== ========== ========== ========== ========== ========== ==========
tt          0.415 V    0.337 V    0.971 V    0.670 V    1.24 mA    6.61 mA
ss_cold     0.386 V    0.257 V    1.010 V    0.573 V    1.04 mA    4.72 mA
ff_hot      0.442 V    0.394 V    0.923 V    0.810 V    1.24 mA    8.68 mA
fs_cold     0.510 V    0.431 V    1.101 V    0.767 V    1.11 mA    6.35 mA
sf_hot      0.325 V    0.253 V    0.845 V    0.593 V    1.30 mA    6.56 mA
=========== ========== ========== ========== ========== ========== ==========

Both sides read the same without mismatch. Headroom is the lowest of min(OUTP, OUTN) -
max(V1P, V1N), which never reads above the drain-source voltage of the switch that is on. In - Ip is
the ``quad`` measurement of the loads (299 ohm a side), read at the end of each clean LO phase.
Over the 20 points of the temperature and supply box, the V1 average stays between 0.323 V and
0.510 V (fs_cold, -25 C, 1.65 V). The switch vdsat comes from a run of the ``op`` deck on the
schematic with ``@m.xdut.xcore.xquad.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]`` saved, the largest
value over 20 to 30 ns. The ``make crossings`` runs (``results/crossings.txt``) put the lowest V1
minimum at 0.255 V (ss transistors with low passives, -25 C, 1.35 V).

Supply current by block
~~~~~~~~~~~~~~~~~~~~~~~

The ``lobuf`` bench gives each block its own supply source, with the LO running, the RF silent and
the core as the LO buffer's load (``make block-currents``, ``results/block_currents.txt``, the LO
buffer from its schematic and the other blocks extracted):

================ ========= ========= ==========================
Block            tt        Budget    five corners
================ ========= ========= ==========================
core             3.34 mA   3.3 mA    2.43 (ss_cold) to 4.30 mA
LO buffer        1.78 mA   1.4 mA    1.36 (ss_cold) to 2.11 mA
IF buffer        1.39 mA   1.0 mA    0.99 (ss_cold) to 1.88 mA
generators       0.49 mA   0.6 mA    0.32 (ss_cold) to 0.72 mA
total            6.99 mA   6.3 mA    5.09 (ss_cold) to 9.00 mA
================ ========= ========= ==========================

The total equals the ``op`` bench's idd_ma at tt, within the 7 mA of the specification. The IF
buffer is over its budget because its followers carry 0.6 mA each for linearity (see the section
on intermodulation). The LO buffer is 0.38 mA over its budget since its tail and split-bias pmos
were widened for the drawn wiring (``doc/failures/lobuf-layout-gate-swing.rst``), and its second
design is meant to bring it back to 1.4 mA. With the LO held at DC the gate lines rest at Vlodc
and the quad still runs, so the chip draws most of its running current (the ``modes`` bench prints
it as active_ma).

Output stack
------------

Each load is four res_high_po units of 1.2 kohm in parallel (w = 2.85 um, l = 9.25 um), 299 ohm
a side, so In - Ip of 1.24 mA at tt drops 0.37 V and 1.30 mA at sf_hot drops 0.39 V. A 1 pF MIM
from each of OUTP and OUTN to VSS, at the IF buffer's inputs, makes a pole near 0.5 GHz with the
loads, so the followers see the IF but little of the LO-frequency ripple. The followers are
nfet_01v8_lvt of w = 120 um at about 0.6 mA each, with sinks that copy M1 from VBN.

=========== ============ ============== ==========
Corner      Gain         Gain, LO -3 dB NF (est.)
=========== ============ ============== ==========
tt          12.32 dB     12.29 dB       6.4 dB
ss_cold     11.31 dB     11.31 dB       7.7 dB
ff_hot      12.48 dB     12.44 dB       5.5 dB
fs_cold     13.04 dB     13.03 dB       6.0 dB
sf_hot      11.12 dB     11.06 dB       6.9 dB
=========== ============ ============== ==========

The figures are from ``signoff run signoff/petfold.toml`` (rows gain, gain_weak_lo and nf_dsb): the
gain bench at -40 dBm available with the LO at its nominal level and with ``loamp`` at 0.708, and
the noise estimate of the ``noise`` bench. With the LO 3 dB weaker the gain moves by less than
0.1 dB at every corner. The lowest gain, 11.12 dB at sf_hot, leaves 6.1 dB above the 5 dB row on
the extracted core. The same bench on the schematic (``signoff sim signoff/petfold.toml gain
--corner tt,ss_cold,ff_hot,fs_cold,sf_hot --schematic``) gives 13.34, 12.52, 13.41, 14.12 and
12.23 dB, so the drawn core's wiring costs 1.0 to 1.2 dB. The load drop at ss_cold (0.31 V) is under the plan's 0.4 V, a budget that was
set for IIP3, which the two-tone runs below meet there. The input
match uses a 3.6 nH coil (Q of 8) against 0.8 pF of on-chip shunt MIM on each pin. Its loaded
Q is close to one, so by hand (2 wL over 50 ohm + wL/8) the match gives about 6 dB of voltage gain
without being sensitive to the capacitor corners.

Two-tone intermodulation
------------------------

The ``twotone`` bench drives the whole circuit with two tones at 2.51 and 2.515 GHz, each with
``prf_dbm`` (-25 dBm by default) available from the differential 100 ohm source. Each half of the
source in ``match.inc`` carries a second generator in series with the first, silent unless a deck
sets ``vemf2``, so ``emfp`` and ``emfn`` remain the total EMF. With the LO at 2.5 GHz the tones
fall at 10 and 15 MHz and the third-order products 2 f1 - f2 and 2 f2 - f1 at 5 and 20 MHz. Every
line repeats within 200 ns, so the transient runs for 300 ns with a 9.9 ps step limit (forty steps
to a period of the upper tone) and ``benches/intermod.py`` reads exactly the last 200 ns, after
100 ns of lead-in. Against a 5 ps step the intercept moved by 0.025 dB at tt and 0.041 dB at ss_cold
(``results/step_comparison.txt``).

The script projects the differential IF onto each line and takes the available power of each tone
from the EMF record. Each product is referred to the fundamental beside it (5 MHz to 10 MHz and
20 MHz to 15 MHz), giving IIP3 = Pin + (P_fund - P_IM3)/2, where Pin is the mean of the two tone
powers in dBm. This is exact for a cubic even with unequal tones. The lower of the two intercepts
is printed as ``iip3_dbm``. The script prints nothing and fails when the window does not hold whole
periods of every line, when a step in the window exceeds a fortieth of the fastest RF period
(9.9 ps), when an input tone is under a tenth of the other, when an IF tone is under 1% of its
available input voltage, or when a product lies more than 80 dB below its fundamental. At that
depth the simulator's tolerances and the projection's leakage on the uneven time grid are no longer
small against the product, so a more linear circuit needs a higher tone level instead.

Note that second-order products fall on the same IF lines (f2 - f1 at 5 MHz and twice the 10 MHz
IF at 20 MHz). They cancel in the differential output only as far as the circuit is balanced, so
unequal low and high products point to such leakage. Both agree within 0.6 dB in every run below.

=========== =========== ================= =========
Corner      IIP3        IM3 low, high     IF tone
=========== =========== ================= =========
tt          -2.26 dBm   -45.6, -45.5 dBc  100.4 mV
ss_cold     -4.49 dBm   -41.2, -41.0 dBc  87.3 mV
ff_hot      -1.72 dBm   -46.6, -46.6 dBc  103.6 mV
fs_cold     -2.16 dBm   -45.7, -45.7 dBc  111.5 mV
sf_hot      -3.07 dBm   -44.2, -43.9 dBc  86.4 mV
=========== =========== ================= =========

The figures are from the twotone bench of the petfold run in ``results/signoff_petfold.csv``
(row iip3_transistor, the levels from each corner's log) at -25 dBm a tone. The worst, -4.49 dBm at
ss_cold, is 3.5 dB above the -8 dBm row and 1.5 dB above the plan's -6 dBm budget.

What set the IM3
~~~~~~~~~~~~~~~~

The first cut gave -8.92 dBm at tt and -9.84 dBm at ss_cold in this bench, on the schematic with the
LO buffer on VLOH, and the products did not grow 3:1 with the tone level (a slope of 2.3 near
-25 dBm a tone). Probing the same runs along the chain showed the IM3 at the quad outputs 8 to
10 dB below that at the IF output at tt, so the IF followers made most of it. Study runs of the core
and IF buffer alone, with the gate lines driven from ideal sources at 1.0 V plus and minus 0.28 V
(decks not kept), then separated two mechanisms:

- The followers detected the envelope of the LO-frequency ripple at the quad outputs. Driven at
  their inputs by the two IF tones alone they gave -65 dBc, against -31 dBc in the mixer. A 1 pF
  capacitor from each quad output to VSS raised the IIP3 at tt from -7.1 to -4.4 dBm, and 2 or
  4 pF added only 0.2 dB more.
- At ss_cold the follower bias of 0.42 mA (tt) fell to about 0.27 mA, while the two tones drove up
  to 0.22 mA into the 500 ohm half-load, so the followers nearly cut off at the peaks.

The fix is the input filter of ``petfold_ifbuf``, followers at 0.6 mA, and loads of 299 ohm, which
lower the IF swing and give the switches and sinks more drain voltage. The one-tone 1 dB point is
set by the clipping of a side once its RF current exceeds In - Ip, which starts abruptly and makes
little IM3 below it, so it could not predict the IM3 of the followers. The failure note
``doc/failures/im3-follower-envelope.rst`` gives the study figures.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the ``noise`` bench holds the switches and runs .noise at
2.51 GHz and at 10 MHz. It instances the top level, as the other testbenches do, and first runs the
mixer with the LO for 30 ns to read the corner's own Vlodc and gate amplitude (half the
peak-to-peak of LOGP - LOGN over 20 to 30 ns, halved again for one line). It then holds LOGP at
Vlodc plus that amplitude and LOGN at Vlodc less it, through 1 mohm from ideal sources that were
open (1 Tohm) during the transient, so every corner is estimated at its own operating point. At tt
the held levels are 0.971 V plus and minus 0.277 V. The source,
transconductor and switch noise reach the output at the RF frequency as the signal does. The loads
and the IF buffer are not translated by the switching while the signal is scaled by 2/pi, so their
share is taken at 10 MHz and multiplied by (pi/2)^2. The input filter and the 2 pF IF load make the
transfer from the quad outputs to the IF output far smaller at 2.51 GHz than at 10 MHz, while the
mixer converts its signal to 10 MHz before either acts. The bench therefore measures both transfers
with a test current into OUTP and OUTN (``transfer.txt``), and ``benches/noisefig.py`` refers the
output share back by their ratio squared. The loads are found in the run's netlist as the
resistors on OUTP and OUTN, on the schematic and the extracted core alike. The result, printed as
nf_dsb_db, is an estimate and is labelled as one. It omits the noise that the switching folds down
from the LO harmonics and the switch noise during the crossings, so it reads low. The first cut's
estimate of 11.1 dB at tt used no transfer ratio, and that ratio was not measured on the first cut,
so the two estimates are not compared here.

Core layout
-----------

``layout/core.py`` draws ``petfold_core`` from the kit's layers with klayout.db, because the kit's
KLayout device generators are not usable here. ``make layout`` writes
``build/gds/petfold_core.gds`` and ``make picture`` redraws ``doc/core_layout.png``. Every width,
finger count, resistor length and capacitor size is a constant at the top of the script and must
agree with ``cells/petfold_gm.spice`` and ``cells/petfold_quad.spice``. The rows, straps,
capacitor columns and gate resistors are placed from those sizes.

.. image:: core_layout.png

The transistors form three rows in the middle of the core, from the bottom: M1 and M2, the quad,
and M3 and M4 in their n-well. The loads sit above the pmos row. The gate resistors run in two
straight rows along the bottom edge, with VBP and VBN in the middle and the gate ends under the
capacitors. The MIM capacitors form a column on each side, the RFP side on the left (CCNP, CCPP and
CSP from the bottom) and the RFN side mirrored on the right. A p-tap ring on VSS surrounds the core
and p-tap strips run between the nmos rows. The core measures 93.7 um by 77.8 um.

================ ================================================================ ==============================
Devices          Arrangement                                                      Dummies
================ ================================================================ ==============================
M1, M2           one row, drain strips in the order ABBA ABBA ABBA between        one finger at each end, all
                 shared VSS source strips                                         terminals on VSS
M3, M4           the same on VDD, in the n-well                                   on VDD
M5 to M8         one row of 48 fingers, drain strips alternating OUTP and OUTN,   one finger at each end,
                 V1P sources for the outer six strips at each end and V1N for     shorted to OUTP
                 the twelve between, so that all four switches have their
                 centroid at the row centre and share V1P and V1N symmetrically
RLP, RLN         one row of eight units in the order ABBA ABBA, four in parallel  one unit at each end on VDD
                 a side
================ ================================================================ ==============================

Each load is drawn as four equal units in parallel, and ``cells/petfold_quad.spice`` lists the four
units of each load so that LVS compares them one for one. Each row carries its nets on metal 2 rails across the fingers.
V1P runs on a metal 3 strap left of the rows and V1N on a mirrored strap on the right, each joining
its rails in all three rows, and OUTP and OUTN run on straps just outside them up to the load
rails. The gates of each pair meet in contacted poly bars above and below the row. The nmos gates
reach the bottom plate of their coupling capacitor through a metal 3 tab. The pmos gates reach
their capacitor, which sits higher, through a metal 4 line that also takes the gate resistor. The
top plates of each column are joined on metal 4 at the outer edge.

========= ======= ====================================
Port      Layer   Place
========= ======= ====================================
VDD       metal 1 n-tap strip between the pmos row and the loads
VSS       metal 1 p-tap ring
RFP, RFN  metal 4 top plates, outer edge of each column
VBN, VBP  metal 1 middle of the gate resistor rows
LOGP      metal 1 upper gate bar of the quad
LOGN      metal 1 lower gate bar of the quad
OUTP      metal 3 strap left of the rows
OUTN      metal 3 strap right of the rows
V1P, V1N  metal 3 straps beside the rows
========= ======= ====================================

``signoff run signoff/core.toml`` finds no DRC error in the kit's KLayout deck or in Magic's full
rules, matches the devices and the 12 ports in LVS, and catches the planted open V1 strap in LVS.
The ``core`` bench holds LOGP and LOGN at the two levels of the running LO at tt (1.253 V and
0.689 V, so that M5 and M8 conduct) and prints V1 and the driving-point capacitance of each V1 node
at 2.5 GHz. The figures below are from that run, on the extracted layout, capacitance only:

============ ========== =========== ===========
Corner       V1         C(V1P)      C(V1N)
============ ========== =========== ===========
tt           0.462 V    67.8 fF     49.1 fF
ss_cold      0.433 V    79.2 fF     63.5 fF
ff_hot       0.528 V    60.5 fF     44.5 fF
============ ========== =========== ===========

Every value is within the 300 fF that the V1 pole allows. The extracted wiring capacitance of the
whole core is 555 fF (``petfold_core.wiring_fF``), and the core measures 93.7 um by 77.8 um.

V1P reads more than V1N because M5 is on and OUTP carries the two quad dummies and one more end
strip than OUTN. A run of the same deck with the two LO levels swapped, which is not part of the
testbench, reversed the difference (before the loads were redrawn), so it alternates with the LO
and averages out over a period. The mismatch-free offset on the extracted core stays within
0.17 mV at every corner (row offset_nominal).

Generator layout
----------------

``layout/biasn.py`` and ``layout/biasp.py`` draw the two generators from the kit's layers in the same
way as the core, and ``make layout`` writes ``build/gds/petfold_biasn.gds`` and
``build/gds/petfold_biasp.gds``. Every size is a constant or a table entry at the top of its script
and must agree with ``cells/petfold_biasn.spice`` or ``cells/petfold_biasp.spice``.

A band of metal 2 lines runs across the middle of each generator, one line for each net. The nmos
devices sit below the band and the pmos devices above it, in one n-well. A transistor of one finger
is drawn with its gate across a vertical diffusion and reaches its lines on metal 1, and the rows of
fingers reach theirs on metal 3. The start-up injector xsuinj is one entry of the single nmos table
in ``layout/biasn.py``, so the planted fault removes it from the script as it does from the
schematic. The east edge faces the LO buffer, so each loop resistor sits at the west end. The lift
resistor of ``petfold_biasp`` is 144 um long with its heads, runs along the whole south edge and sets
that block's width. ``petfold_biasn`` measures 90.8 um by 60.1 um and ``petfold_biasp`` 146.1 um by
43.9 um.

=================== ============================================================= =========================
Devices             Arrangement                                                   Dummies
=================== ============================================================= =========================
xmn1, xmn2a to h    one row of three diffusions: four copies, the unit diode,     one finger at each end of
(biasn)             four copies                                                   each diffusion, shorted
xmp1, xmp2 (biasn)  ABBA, two fingers to a drain strip, in the middle of the      one finger at each end,
                    lower pmos row between two equal parts of the output copy     on VDD
xmp1, xmp2a to d    one row of three diffusions: two copies, the unit diode,      one finger at each end of
(biasp)             two copies                                                    each diffusion, shorted
xmn1, xmn2 (biasp)  ABBA of single fingers, VSS strips between them               one finger at each end,
                                                                                  shorted to pg
xr (both)           one body between two dummy bodies of the same size            heads on VSS (biasn) or
                                                                                  VDD (biasp)
=================== ============================================================= =========================

The cascode pair xmcas and xmcref of ``petfold_biasp`` are two equal diffusions side by side with
their gate bars joined, and xmp3 and xmp4 share one diffusion on a common VDD strip.

============== ======= =========================================================================
Port           Layer   Place
============== ======= =========================================================================
VDD, VSS       metal 2 lines across the whole width, labelled at the west edge, tied to the taps
EN, PD         metal 2 lines across the whole width, labelled at the west edge
VBN, VBP       metal 2 line across the whole width, labelled at the west edge
============== ======= =========================================================================

The ``block_bias`` bench holds the two generators alone, each loaded as in the mixer: VBN feeds the
gate resistors and copies of M1 and M2 with their coupling capacitors, the LO buffer's tail,
split-bias nmos and replica copy, and the IF sinks behind their filter, and VBP feeds the copies of
M3 and M4, the split-bias pmos and the replica copy. The copies of M1 and M3 have their drains at
0.33 V. The supply and EN ramp over 10 us with PD low, and PD is then high from 16 to 20 us. The
figures below are from ``signoff run signoff/bias.toml`` on the extracted generators (capacitance
only), with ``signoff sim signoff/bias.toml block_bias --schematic`` beside them:

=========== =============== =============== =============== =============== ===============
Corner      In              Ip              In - Ip         N after PD      P after PD
=========== =============== =============== =============== =============== ===============
tt          1.493 (1.493)   0.415 (0.415)   1.078 (1.078)   0.35 (0.15)     0.29 (0.18)
ss_cold     1.188 (1.114)   0.219 (0.215)   0.968 (0.899)   0.50 (0.40)     0.43 (0.20)
ff_hot      1.797 (1.868)   0.796 (0.802)   1.001 (1.066)   0.27 (0.19)     0.23 (0.17)
fs_cold     1.437 (1.316)   0.381 (0.410)   1.057 (0.906)   0.29 (0.22)     0.24 (0.16)
sf_hot      1.494 (1.595)   0.433 (0.408)   1.061 (1.187)   0.35 (0.24)     0.36 (0.16)
=========== =============== =============== =============== =============== ===============

Currents are in mA and start-up times in us, with the schematic figures in parentheses. The start-up
time from the end of the ramp is zero everywhere except for the N generator at ss_cold on the
extracted netlist (0.18 us), since both loops settle while the supply is still rising. The currents
agree at tt and move by up to 9% at the skewed corners, because the kit takes part of the corner
shift of an nf=4 output diode from its whole width, while the extracted diode is four separate
fingers (``doc/failures/bias-layout-finger-corners.rst``). The rows in_block (1.0 to 2.0 mA),
ip_block (0.15 to 0.9 mA), in_minus_ip_block (0.75 to 1.3 mA) and the two start-up rows (at most
5 us) hold at every corner. The wiring adds 862 fF to ``petfold_biasn`` and 508 fF to
``petfold_biasp``.

IF buffer layout
----------------

``layout/ifbuf.py`` draws ``petfold_ifbuf`` in the same way, and ``make layout`` writes
``build/gds/petfold_ifbuf.gds``. The block is symmetric about one horizontal axis: OUTP and OUTN
enter on the left on the top plates of the two filter MIMs, which are mirrored about the axis, and
IFP and IFN leave on the right on their metal 2 rails. The supply strap, the sink-gate resistor and
MIM and the enable switches sit in the upper half only. The block measures 62.6 um by 51.8 um.

=========== ================================================================ =======================
Devices     Arrangement                                                      Dummies
=========== ================================================================ =======================
xm9, xm10   one row of 48 fingers, ABBA by shared-drain pairs, so both        one finger at each end
            followers have their centroid at the row centre; rails IFN,
            VDD and IFP from the bottom up
xm11, xm12  the same ABBA pattern in a row of 8 fingers on the same axis      one finger at each end
xcfp, xcfn  mirrored about the axis, each top plate reaching its gate bar     none
            through an equal metal 4 stub
=========== ================================================================ =======================

The ``block_ifbuf`` bench feeds OUTP and OUTN at the core's output common mode through its output
resistance, with a differential 10 MHz tone, VBN from the generator's schematic and the IF load of
the mixer, and prints the voltage gain and each follower's idle current. ``signoff run
signoff/ifbuf.toml`` gives the figures below (``results/signoff_ifbuf.csv``), and the
``ifbuf_sink_per_finger`` fault, which narrows the sinks in the schematic and the script alike,
fails its follower_bias row there as well as iip3 in the petfold run:

=========== ====================== ======================
Corner      Gain (dB)              Follower current (mA)
=========== ====================== ======================
tt          -2.482 (-2.482)        0.702 (0.702)
ss_cold     -2.914 (-2.885)        0.456 (0.468)
ff_hot      -2.225 (-2.237)        0.979 (0.963)
fs_cold     -2.386 (-2.357)        0.643 (0.665)
sf_hot      -2.636 (-2.661)        0.723 (0.705)
=========== ====================== ======================

The figures in parentheses are from ``signoff sim signoff/ifbuf.toml block_ifbuf --schematic`` at
the same corners. The rows gain_ifbuf (at least -3 dB) and follower_bias (at least 0.44 mA) hold at
every corner.

The schematic gives the same figures at tt and differs by up to 0.03 dB and 3.4% of current at the
skewed corners. This is not wiring: a schematic run with each sink finger as its own instance
reproduces the extracted figures, because the kit's corner models treat one w=20 nf=4 instance
differently from four w=5 instances (``doc/failures/bias-layout-finger-corners.rst`` has the same
effect in the generators).

LO buffer layout
----------------

``layout/lobuf.py`` draws ``petfold_lobuf``, and ``make layout`` writes
``build/gds/petfold_lobuf.gds``, 81.6 um by 80.1 um. The P and N paths are mirrored about one
vertical axis: each half is drawn once and reflected, from the input MIM at the outer edge through
its resistor bank, its half of the pair, the split-bias stage, the pre-drivers and the last stage,
to Rb and Cc, and both Cc sit side by side at the axis with the gate lines leaving on one side.
The bands run from the bottom: the Vlodc replica with the decode and the replica start-up beside
it, Vlodc's decoupling MIM, the pair with its tail and the split-bias coupling MIMs, the inverter
chain, the gate-line resistors and the coupling capacitors.

=============== ====================================================== ==========================
Devices         Arrangement                                            Note
=============== ====================================================== ==========================
xm1a, xm1b      two fingers each, one side of the axis each, above     mirrored
                the shared tail and tail switch
xc2np to xc2pn  bottom plates on one metal 3 plate on dp or dn, next   the high-impedance gates
                to the pair                                            keep only the top plates
xmrn, xmrp      the copies of M1 and M3 at the same end of the nmos    at 1/6 of M1 and M3
                and pmos rows, one above the other
xmpd, xmpo      one row, a finger of each in turn, eight each, with    l=0.5
                a dummy at each end
xmnat           the native diode inside its thick-oxide (hvi) and      nfet_03v3_nvt
                native (lvid) markers
=============== ====================================================== ==========================

The ``block_lobuf`` bench drives the buffer from the 50 ohm LO sources of the other benches, loads
the gate lines with the core's schematic and the wire-load estimates of ``cells/petfold.spice``, and
takes VBN and VBP from the generators' schematics. Figures from ``signoff run signoff/lobuf.toml``
on the extracted buffer (capacitance only), with ``signoff sim signoff/lobuf.toml block_lobuf
--schematic`` in parentheses:

=========== ================ ================ ================ ================
Corner      Gate swing (V)   Duty             Vlodc (V)        Supply (mA)
=========== ================ ================ ================ ================
tt          0.616 (0.607)    0.538 (0.498)    1.023 (1.022)    1.895 (1.762)
ss_cold     0.018 (0.560)    none (0.440)     1.043 (1.043)    0.583 (1.318)
ff_hot      0.589 (0.582)    0.524 (0.513)    1.001 (0.997)    2.341 (2.133)
fs_cold     0.690 (0.684)    0.527 (0.497)    1.151 (1.153)    1.973 (1.835)
sf_hot      0.547 (0.535)    0.550 (0.491)    0.894 (0.891)    1.730 (1.629)
=========== ================ ================ ================ ================

The wiring adds 13.9 fF to each pair output, 8.3 fF and 9.0 fF to the split-bias gate nodes,
12.7 fF to each last-stage output and 6.4 fF to each gate line, and 37 fF to Vlodc, where it adds
to the decoupling MIM. Vlodc moves by at most 4 mV, since the replica carries DC only. The chain
draws 7 to 10% more current through the wiring it charges. At ss, -25 C and 1.35 V the extracted
chain does not switch: the split-bias output reaches only 0.03 to 0.96 V against the pair output's
reduced swing, and the pre-drivers, with almost no overdrive at their trip point at that corner,
pass only edges near the rails. Three attempts are recorded in
``doc/failures/lobuf-layout-gate-swing.rst``. The gate_pp and gate_duty rows stay open in
``signoff/pending``, and ``signoff/petfold.toml`` runs the LO buffer as its schematic, so every
row of the mixer runs with the core, both generators and the IF buffer extracted and the LO buffer
from its schematic.

Model
-----

``model/petfold.sv`` is the real-number model of the whole mixer, and ``doc/model.rst`` gives its
ports, modes, parameter file and testbench. In normal operation it converts the available
differential RF x = RFP - RFN with the sign of the LO, u = LPF{(pi/2) x sign(LOP - LON)}, clamps u
to plus and minus ulim, bends it to y = a1 u + a3 u^3 and places y plus the offset differentially
around vcm, with idd = idd_run. Standby and power-down give fixed output levels and currents.
Below the clamp one tone of available amplitude A gives an IF amplitude of a1 A + (3/4) a3 A^3,
and the IIP3 is sqrt(4/3 abs(a1/a3)) in available volts, with a power of A^2/(2 x 100 ohm).

Model bench
~~~~~~~~~~~

The ``model`` bench of ``signoff/petfold.toml`` runs ``benches/modelbench.py`` once a corner. It
simulates the whole circuit on transistors (extracted core, other blocks schematic) with the
sources, LO and IF load of the other testbenches, at the corner's supply and temperature, in nine
ngspice runs, four at a time:

================ ============================================ ================== ===============================
Run              Stimulus                                     Length             Gives
================ ============================================ ================== ===============================
one tone (6)     2.51 GHz at -30, -20, -15, -12, -9, -6 dBm   30 ns and 100 ns   gain at each level, and offset,
                                                                                 vcm and idd_run at -30 dBm
two tones        2.52 and 2.53 GHz, -25 dBm each              30 ns and 100 ns   IM3 in dBc and its sign
gain             ``benches/gain.sp`` unchanged                 200 ns             transistor gain
modes            ramp, EN low at 14 us, PD high at 22 us      32 us              standby and power-down currents
                                                                                 and output levels
================ ============================================ ================== ===============================

The two tones 10 MHz apart put the IF lines at 20 and 30 MHz and the products at 10 and 40 MHz,
so a 100 ns window holds every line, half the window of the twotone bench. The IM3 products are
measured by ``benches/intermod.py``, and the worse one is fitted. The sign of a3 comes from the
phase of each product against 2 phase(f1) - phase(f2) of the IF tones (``product_signs``, on the
phasor of ``spectrum.tone_phasor``). A product within 60 degrees of quadrature, or two products of
opposite sign, stop the bench. Both products sit 153 to 175 degrees from that reference over the
corners, so the circuit is compressive everywhere. The offset is small
against any row because the runs have no mismatch. The output levels in standby and power-down
still creep up by 2 to 5 mV/us at the end of their windows (the followers' sources are charged
only by leakage), so v_standby and v_pd are the means over the windows of ``benches/modes.sp``.

``benches/modelfit.py`` turns these figures into the parameter file ``params.txt`` of the run:

- The one-tone points within 0.5 dB of the smallest level's gain, together with the two-tone
  product, give a1 and a3 by least squares on their dB errors, with the sign of a3 as measured.
  The fit stops if the cubic bends the gain at the smallest level by more than 0.5 dB.
- The points beyond give ulim against the model's own describing function, the fundamental of
  the clamped cubic computed over 1024 phases. ulim lies between the largest amplitude of the
  cubic points and the turning point sqrt(a1/(3 abs(a3))), and it must lie 2% under the largest
  amplitude of the sweep, else the sweep has not reached it.
- ``fit_rms_db`` is the rms error of every one-tone gain and of the two-tone product against the
  clamped cubic, with the two-tone lines computed over 128 by 128 phases.

The transistors compress more gently than a clamp, so at tt, ss_cold, ff_hot and sf_hot the best
ulim is the turning point itself, and the cubic's own flattening does the rest. Last, the bench
compiles the model with ``iverilog -g2012`` and runs ``model/drive.sv`` twice: two tones at 2.51
and 2.515 GHz, -25 dBm each, from 99 to 300 ns, measured by ``benches/intermod.py``
(``iip3_dbm``), and one tone at -40 dBm to 200 ns, measured by ``benches/spectrum.py``
(``model_gain_db``). It prints ``gain_err_db``, the magnitude of model_gain_db - transistor_gain_db, the fitted
coefficients, the IIP3 that they imply (``iip3_fit_dbm``) and the transistor figures it measured.
Any failed simulation, measurement, fit or Icarus run stops it with a message and a non-zero exit.

The lead-in was chosen from 200 ns records started at 0 ns at tt. A 100 ns window that starts at
15, 30 and 99 ns gives 12.325, 12.324 and 12.321 dB of gain at -40 dBm, and the two tones above
give an IIP3 of -2.84, -2.73 and -2.61 dBm after 20, 30 and 99 ns. After 30 ns the gain is within
0.005 dB and the IIP3 within 0.15 dB of the longer lead-in. One run whose tone steps from -30 to
-14 to -8 dBm, from a behavioural source in place of ``benches/match.inc``, settled within 5 ns
of each step (11.6991 and 9.3535 dB against 11.6994 and 9.3491 dB from separate runs with 99 ns
of lead-in, as ``make compression`` then ran them with every block but the core as a schematic). For six levels such a run would cost 660 ns in one process against 786 ns in six,
but it would last about 200 s alone, while the separate runs take 45 to 60 s each. With the
corners sharing the cores, the bench lasts as long as its longest process, so the levels are
separate runs with the sources of ``benches/match.inc``.

``make model-params`` ran the bench at the five corners one after another (``-j 1``), each with
its four simulations at a time, on 8 cores shared with other runs. One corner took 129 to 188 s
(``bench_s``), and the five corners used 47.7 minutes of single-threaded run time by
``benches/runtimes.py build/model-params``, about 10 minutes a corner. The five corners running
together on 8 free cores were not timed.

Model against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model figures are from ``make model-params`` (``results/model.txt``), the Icarus runs of the
model with each corner's parameters. The transistor IIP3 is row iip3_transistor of the twotone
bench (``signoff sim signoff/petfold.toml twotone --corner tt,ss_cold,ff_hot,fs_cold,sf_hot``,
the table above), and the transistor gain is the model bench's own run of ``benches/gain.sp``,
which gives exactly the figures of the gain row. Both ran on the netlists of the petfold run (LO
buffer schematic, the other blocks extracted).

=========== =========== =========== ====== =========== =========== ======== ======== =========
Corner      IIP3 model  IIP3 trans. Diff.  Gain model  Gain trans. Diff.    a3       ulim
=========== =========== =========== ====== =========== =========== ======== ======== =========
tt          -2.38 dBm   -2.26 dBm   -0.12  12.174 dB   12.169 dB   0.005    -46.1    0.171 V
ss_cold     -4.53 dBm   -4.49 dBm   -0.04  11.045 dB   11.035 dB   0.010    -65.8    0.134 V
ff_hot      -1.79 dBm   -1.72 dBm   -0.07  12.421 dB   12.418 dB   0.003    -41.5    0.183 V
fs_cold     -2.35 dBm   -2.16 dBm   -0.19  13.084 dB   13.077 dB   0.008    -50.9    0.139 V
sf_hot      -3.13 dBm   -3.07 dBm   -0.06  10.894 dB   10.893 dB   0.001    -47.1    0.157 V
=========== =========== =========== ====== =========== =========== ======== ======== =========

a3 is in 1/V^2. The fit's rms error is 0.05 to 0.43 dB, and the worst single point is 0.92 dB
(sf_hot, ``fit_worst_db`` in the bench's log). The model's IIP3 equals the bench's own two-tone at 2.52 and 2.53 GHz within 0.005 dB
at every corner, because the fit matches that product and the model has no memory. The remaining
difference from the twotone bench, at most 0.19 dB, comes from the other tone spacing, whose IF
lines and products fall at other frequencies, and from the shorter lead-in. The model's gain lies
within 0.01 dB of 20 log10(a1) (the sampled LO and the cubic at -40 dBm), and a1 comes from the fit
at -30 to -15 dBm, so it agrees with the separate -40 dBm transistor run within 0.02 dB.

The planted fault ``ifbuf_sink_per_finger`` draws the IF sinks with w = 5 um, the width of one of
their four fingers, where the kit's w is the total. The followers then lose most of their bias
and their IM3 returns. ``signoff sim signoff/petfold.toml model`` on a patched copy gave a model
IIP3 of -10.67 dBm at tt, -13.39 dBm at ss_cold, -7.01 dBm at ff_hot, -12.72 dBm at fs_cold and
-8.96 dBm at sf_hot, so row iip3 misses at four corners, while the model still followed the
transistor gain within 0.025 dB.
