Petfold design notes
====================

Petfold is a folded-switching down-conversion mixer with current reuse. Each side of the
transconductor is a complementary pair: M1 (nfet_01v8_lvt) sinks In from the switch-source node V1
and M3 (pfet_01v8) sources Ip into it, both driven by the same RF input through separate MIM
coupling capacitors. The difference In - Ip flows through the folded NMOS quad and its res_high_po
loads, so the loads drop little DC while the signal current is the sum (gmn + gmp) v_rf. The
technique and its equations are from "Low-voltage folded-switching mixer with current-reuse in
0.18 um CMOS" (sections 2, 3, 5 and 6). Every figure below names the bench and corner that made it.
All of them are from the schematic with estimated wire loads, except those of the section on the
core layout, which are from its extracted netlist.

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
petfold_lobuf   VDD VSS LOP LON LOGP LOGN VBN VBP EN PD        LO buffer, VLOH regulator (``petfold_vloh``)
                                                               and last stage (``petfold_lodrive``)
petfold_biasn   VDD VSS EN PD VBN                              constant-gm generator for Vrfdcn
petfold_biasp   VDD VSS EN PD VBP                              constant-gm generator for Vrfdcp
petfold_ifbuf   VDD VSS OUTP OUTN IFP IFN VBN EN PD            nfet_01v8_lvt followers and sinks
=============== ============================================== ==============================================

The ports are those of the plan. ``petfold_lobuf.spice`` also holds two subcircuits of its own,
``petfold_vloh`` and ``petfold_lodrive``, so that the stability testbench can break the VLOH loop at
the regulator's feedback port while the product ties that port to VLOH.

Modes
-----

======== ======== =========================================================================
PD       EN       State
======== ======== =========================================================================
low      high     normal operation
low      low      standby: generators run, VBN at VSS and VBP at VDD, LO and IF buffers off
high     any      power-down: every branch cut, LOGP and LOGN at VSS
======== ======== =========================================================================

EN and PD are decoded by static CMOS gates inside each block. Releasing PD restarts both
generators through their sensing start-up, exactly as a supply ramp does.

Supply range
------------

Two stacks set the lowest supply. The quad needs V1 + Vgs,sw below the LO high level, and the LO
high level, VLOH, needs the pass device of its regulator below VDD. The output needs
RL (In - Ip) + Vgs of the follower + Vdsat of its sink, with room for the IF swing. SKY130's
thresholds are high (an nfet_01v8_lvt at 0.15 um needs 0.68 V for 10 uA/um at tt, ``devices``
bench), so at 1 V
neither stack fits. At tt the ``op`` bench gives VLOH - V1 = 0.89 V, so the quad stack needs about
1.2 V with the V1 target near 0.3 V, and the regulator's pass device needs about 0.2 V more. The
output stack needs about 0.6 V of load drop and, by hand, 0.6 to 0.7 V for the follower and 0.15 V
for the sink.
Both fit at 1.5 V, and both are at their limit at 1.35 V, where the corners below still miss. The
M1 and M3 stack itself does not limit the supply, because the two devices are biased separately
through their own coupling capacitors.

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
over 30 fixed mismatch seeds at tt (``signoff sim signoff/petfold.toml bias --corner tt --samples
30``) gives a sigma of 5.6% for In, 7.9% for Ip and 0.095 mA for In - Ip, which includes the
mismatch of the M1 and M3 copies themselves. The 3% budget of the plan is not met, because VBN is the gate voltage of a 0.15 um output diode that must match M1, and
3% would need about 1.1 mA in that diode. The budget's purpose holds: In - Ip stays above 0.5 mA
at three sigma, and rows quad_mc and v1_mc check every one of 30 seeds.

LO buffer and VLOH
------------------

V1 = V_LO,high - Vgs,sw, so the LO high level sets the switch-source node. The last LO stage
(``petfold_lodrive``) therefore runs from a local rail VLOH and not from VDD. The regulator
``petfold_vloh`` copies M1 and M3 at 1/16 (gates on VBN and VBP), mirrors their difference
(In - Ip)/16 into a diode-connected switch copy standing on a res_high_po, and regulates VLOH to
that copy's gate voltage with a pfet_01v8_lvt pass device (w = 120 um) and a one-stage amplifier
with diode and cross-coupled loads. About 15 pF of MIM on VLOH sets the dominant pole. Ahead of the
last stage, the LO pins are coupled into an nfet_01v8_lvt differential pair with res_high_po loads
and a tail from VBN, which keeps its gain at 1.35 V. A split-bias inverter, with its nfet and pfet
gates coupled separately and biased from VBN and VBP, and three inverters on VDD follow.

The ``op`` bench (20 to 30 ns of a transient with the LO running) gives:

=========== ========= ========= ========= ==========
Corner      V1        VLOH      In - Ip   Supply
=========== ========= ========= ========= ==========
tt          0.290 V   1.182 V   1.28 mA   6.40 mA
ss_cold     0.086 V   1.015 V   0.48 mA   3.67 mA
ff_hot      0.489 V   1.356 V   1.54 mA   9.14 mA
fs_cold     0.406 V   1.297 V   1.27 mA   6.57 mA
sf_hot      0.153 V   1.066 V   0.89 mA   5.53 mA
=========== ========= ========= ========= ==========

In - Ip is the ``quad`` measurement of the loads, read at the end of each clean LO phase. The
supply current is the whole chip's. At 1.35 V (ss_cold, sf_hot) two faults remain. The last stage
does not pull the quad gates up to VLOH within half a period, and the regulator's reference falls
when cold, because the V1 target is (In - Ip)/16 times a resistor and the replica copies sit at a
drain voltage near 1 V while M1 sits at V1. V1 then falls below 0.2 V, M1 leaves saturation and
the quad current drops. The v1 row misses at 7 of its 20 points (worst 0.048 V, sf_hot at -25 C
and 1.35 V) and is listed in ``signoff/pending``. With the LO held at DC the chip draws 3.26 mA
at tt (``modes`` bench, active_ma) and 6.40 mA with it running (``op``). The difference of 3.1 mA is
the switching current of the LO path and of the quad gates, well above the plan's 1.2 mA for the
whole LO buffer (by hand, charging the quad gates alone takes about 0.8 mA at 2.5 GHz). The whole
chip stays within 7 mA at tt.

The ``lostab`` bench breaks the regulator loop at its feedback port in AC only, with the real
generators and a resistor for the running load. The phase margin is 56 to 67 degrees over the
five corners (row vloh_stability).

Output stack
------------

The loads are res_high_po of 473 ohm (w = 2.85 um, l = 2.9 um), so In - Ip of 1.28 mA at tt drops
about 0.6 V. The followers are nfet_01v8_lvt of w = 60 um at about 0.42 mA each, with sinks that copy
M1 from VBN. The IF output therefore sits near VDD - 0.6 V - Vgs of the follower, and at 1.35 V
the output stack is at its limit. The gain there falls mostly because the quad is starved (In - Ip
of 0.48 mA at ss_cold and 0.89 mA at sf_hot in ``op``), as the LO section describes.

=========== ========= ========
Corner      Gain      NF (est.)
=========== ========= ========
tt          12.11 dB  11.0 dB
ss_cold      6.66 dB  14.0 dB
ff_hot      13.40 dB   8.6 dB
fs_cold     13.43 dB  10.0 dB
sf_hot       8.10 dB  12.8 dB
=========== ========= ========

The gain is from the ``gain`` bench at -40 dBm available, the noise figure from the ``noise``
bench. The input match uses a 3.6 nH coil (Q of 8) against 0.8 pF of on-chip shunt MIM on each
pin. Its loaded Q is close to one, so by hand (2 wL over 50 ohm + wL/8) the match gives about 6 dB
of voltage gain without being sensitive to the capacitor corners. The ``gain`` bench at tt moved
from 9.8 to 12.1 dB when the coil went from 2.9 to 3.6 nH and the shunt MIM from 1.15 to 0.8 pF.

Two-tone intermodulation
------------------------

The ``twotone`` bench drives the whole circuit with two tones at 2.51 and 2.515 GHz, each with
``prf_dbm`` (-25 dBm by default) available from the differential 100 ohm source. Each half of the
source in ``match.inc`` carries a second generator in series with the first, silent unless a deck
sets ``vemf2``, so ``emfp`` and ``emfn`` remain the total EMF. With the LO at 2.5 GHz the tones
fall at 10 and 15 MHz and the third-order products 2 f1 - f2 and 2 f2 - f1 at 5 and 20 MHz. Every
line repeats within 200 ns, so the transient runs for 300 ns with a 5 ps step limit and
``benches/intermod.py`` reads exactly the last 200 ns, after 100 ns of lead-in.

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
unequal low and high products point to such leakage. Both agree within 0.3 dB in every run below.

=========== =========== ================= ========= ========
Corner      IIP3        IM3 low, high     IF tone   Run time
=========== =========== ================= ========= ========
tt          -8.92 dBm   -32.2, -32.2 dBc  98.9 mV   61 s
ss_cold     -9.84 dBm   -30.3, -30.6 dBc  52.9 mV   56 s
sf_hot      -7.77 dBm   -34.5, -34.6 dBc  63.3 mV   57 s
=========== =========== ================= ========= ========

The figures are from the schematic with the LO buffer on VLOH, each from
``signoff sim signoff/petfold.toml twotone --corner CORNER`` at -25 dBm a tone. The ff_hot and
fs_cold corners have not been run. The row ``iip3_transistor`` (at least -8 dBm at every corner)
is missed at tt and ss_cold.

The products do not grow 3:1 with the tone level. From
``signoff sim signoff/petfold.toml twotone --corner tt --at prf_dbm=-45,-40,-35,-30,-25`` (run as
two sweeps):

========== ========== ==========
Level      IM3 low    IIP3
========== ========== ==========
-45 dBm    -66.2 dBc  -11.89 dBm
-40 dBm    -57.2 dBc  -11.41 dBm
-35 dBm    -47.8 dBc  -11.10 dBm
-30 dBm    -39.0 dBc  -10.49 dBm
-25 dBm    -32.2 dBc  -8.92 dBm
========== ========== ==========

A cubic would move the products by 10 dB relative to the fundamental for each 5 dB step. They
move by 9.1, 9.4, 8.8 and 6.9 dB, so the intercept printed at -25 dBm is about 3 dB better than the
one seen at small signal. A memoryless cubic with the one-tone 1 dB point of -14.0 dBm at tt
(``make compression``) would put the intercept near -4.4 dBm.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the ``noise`` bench holds the switches (LOGP at the
typical VLOH, LOGN at VSS) and runs .noise at 2.51 GHz and at 10 MHz. The source, transconductor and
switch noise reach the output at the RF frequency as the signal does. The loads and the IF buffer
are not translated by the switching while the signal is scaled by 2/pi, so their share is taken at
10 MHz and multiplied by (pi/2)^2. The result, printed as nf_dsb_db, is an estimate and is labelled
as one. The poly resistors do make noise in this analysis (the gate resistors and loads appear in
the contributions).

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
RLP, RLN         one row of eight units in the order A B B A by series pairs      one unit at each end on VDD
================ ================================================================ ==============================

Each load is drawn as two series pairs of equal units in parallel, which keeps the value of one
unit at every temperature, and ``cells/petfold_quad.spice`` lists the four units of each load so
that LVS compares them one for one. Each row carries its nets on metal 2 rails across the fingers.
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
rules, matches 26 devices and 12 ports in LVS, and catches the planted open V1 strap in LVS. The
``core`` bench holds LOGP and LOGN at the planned static levels of the LO lines (1.28 V and 0.72 V,
so that M5 and M8 conduct) and prints V1 and the driving-point capacitance of each V1 node at
2.5 GHz. The figures below are from that run, on the extracted layout, capacitance only:

============ ========== =========== ===========
Corner       V1         C(V1P)      C(V1N)
============ ========== =========== ===========
tt           0.469 V    123.9 fF    97.4 fF
ss_cold      0.449 V    116.9 fF    95.1 fF
ff_hot       0.531 V    114.0 fF    90.1 fF
============ ========== =========== ===========

Every value is within the 300 fF that the V1 pole allows. The schematic gives 28.8 fF at tt
(``signoff sim signoff/core.toml core --schematic``), so the layout adds 70 to 95 fF. The
extracted wiring capacitance in the same run's netlist is 58.1 fF on V1P, 58.5 fF on V1N,
38.1 fF on OUTP and 36.1 fF on OUTN.

V1P reads more than V1N because M5 is on and OUTP carries the two quad dummies and one more end
strip than OUTN. A run of the same deck with the two LO levels swapped, which is not part of the
testbench, gave 100.5 fF on V1P and 126.1 fF on V1N at tt, so the difference alternates with the
LO and averages out over a period.
