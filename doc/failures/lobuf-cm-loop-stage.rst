Common-mode loop on the LO buffer's last stage
==============================================

The last stage of the LO buffer was given a common-mode loop that holds the mean of its two outputs
at a set fraction of the supply. On each side the nmos gate is AC-coupled from the stage before and
biased from VBN through 40 kohm as before, and the pfet gate is AC-coupled from the same node and
biased through 5 kohm from the loop's output pb instead of from its own output. Two 80 kohm
res_high_po sense the mean of both outputs, which an nfet_01v8_lvt pair (4 um, l = 0.5) with a
pfet_01v8_lvt mirror (2 um, l = 1) compares with a res_high_po divider from VDD. The pair's tail
(2 um, l = 2) is biased from VBN behind an ON switch, so the loop stops with the generators. pb
carries a 1 pF MIM to VDD. The loop and its divider draw 16 uA at tt. Behind the pairs the level of
the crossing moves by under 0.2 mV over the eight crossings that the testbench averages from 20 ns.
On the present chain it still rises by 1 mV over them at ss, -25 C, 1.35 V, so that chain's
crossings are not fully settled.

The loop was tried behind a second resistor-loaded pair and on the present chain. The input MIMs,
Cc, Rb and the Vlodc replica were left as they are. None of these chains is in the schematic.

Figures
-------

Every figure is from the schematic on the block testbench, and each run is named by the folder it
was written to. A single box point was run as

.. code-block:: sh

   signoff sim signoff/lobuf.toml block_lobuf --schematic --corner ss_cold --at temp=-25 --at vdd=1.35 --at loamp=0.5 --samples 0 -j 1

with the corner and values of the point: ``ss_cold`` at ``temp=-25`` and ``temp=70`` with
``loamp=0.5`` (runs ``*_ssc`` and ``*_ssh``), and ``sf_hot`` at ``temp=-25``, ``vdd=1.35`` with
``loamp=1`` for the crossing (runs ``*_sfc``). Runs ``*_tt`` and ``*_fsc`` are the same command at
``tt`` with ``temp=27``, ``vdd=1.5`` and at ``fs_cold`` with ``temp=-25``, ``vdd=1.65``, both with
``loamp=1``. The current and the phase come from

.. code-block:: sh

   signoff sim signoff/lobuf.toml block_lobuf --schematic --corner tt --samples 30 -j 2

(runs ``*_mc``), which also runs the eight tt box points. The full box over the five corners came
from ``signoff sim signoff/lobuf.toml block_lobuf --schematic --samples 0 -j 2`` (run
``ol3_box``). For the chains of three stages the stage 4 probes (b4p, b4n) were taken out of
``benches/block_lobuf.sp``, because those nodes no longer exist.

.. list-table::
   :header-rows: 1

   * - chain after the input pair
     - runs
     - gate swing, ss, -25 C, 1.35 V, LO at 300 mVp
     - gate swing, ss, 70 C, 1.35 V, LO at 300 mVp
     - worst crossing
     - current at tt
     - phase sigma
   * - second pair (nfet_01v8_lvt 4 um a side, 1.2 kohm, tail 12 um from VBN, DC-coupled), then
       the last stage (nfet_01v8_lvt 10 um, pfet_01v8_lvt 16 um at l = 0.35, MIMs 7 by 7 and
       10 by 10 um) with the loop at half the supply
     - v1
     - 0.222 V
     - 0.214 V
     - 3.1 mV (ss, 70 C, 1.35 V, 300 mVp)
     - 1.964 mA
     - 0.806 degree
   * - as above, with the second pair at 6 um a side and a 24 um tail
     - v4
     - 0.327 V
     - 0.297 V
     - 7.1 mV (tt, -25 C, 1.65 V)
     - 2.119 mA
     - 1.016 degrees
   * - present split-bias stages 2 to 4, with the stage 4 pfet gates on the loop at 0.44 of the
       supply
     - ol3
     - 0.516 V
     - 0.459 V
     - 15.8 mV (ff, 70 C, 1.65 V, 300 mVp)
     - 2.140 mA
     - 2.495 degrees

For the first two chains the worst crossing is taken over the three points above and the eight tt
points. For the third it is over the whole box, where the least gate swing is 0.415 V (ff, 70 C,
1.35 V, 300 mVp) and the duty above Vlodc is 0.485 to 0.510. A smaller last stage behind the second
pair (nfet 6 um, pfet 10 um, MIMs 5 by 5 and 8 by 8 um, 1.5 kohm pair loads) drew
1.636 mA at tt and swung the gate lines 0.262 V at tt and 0.176 V at ss, -25 C, 1.35 V with the
LO at 300 mVp (runs v2_tt and v2_ssc).

The supply current of each part at tt was read from a copy of the tt run with a 0 V source in
series with the supply of each part.

.. list-table::
   :header-rows: 1

   * - part
     - second pair and last stage (v1)
     - present chain with the loop (ol3)
   * - input pair
     - 0.341 mA
     - 0.340 mA
   * - second pair, or split-bias stages 2 and 3
     - 0.277 mA
     - 0.664 mA
   * - last stage
     - 0.875 mA
     - 0.668 mA
   * - Vlodc replica
     - 0.454 mA
     - 0.451 mA
   * - loop and divider
     - 0.016 mA
     - 0.016 mA

Crossing
--------

Behind the pairs the last stage does not reach the rails, and a reference at half the supply gave
a duty of 0.50 to 0.51 and crossings under 8 mV at every point run. On the present chain the last
stage clips, and with the mean of its outputs at half the supply the duty of both lines above Vlodc
was 0.517 to 0.522 at ss, -25 C and 70 C (300 mVp), sf, -25 C, 1.35 V and tt, with crossings of 13.6
to 20.0 mV (runs ol_ssc, ol_ssh, ol_sfc, ol_tt). A reference at 0.48 of the supply gave 9.2 to
14.6 mV at the ss and sf points and at fs, -25 C, 1.65 V (runs ol2_*), and 0.44 of the supply
(100 kohm over 79 kohm) gave 0.2 to 7.2 mV there (runs ol3_*). The loop therefore brings the
crossing well under 25 mV with either chain, where the self-biased pfet gave 31.6 mV, and over the
whole box on the present chain.

Cause
-----

The second pair drives the last stage's gates through their MIMs, about 70 fF with the wiring, so
with 1.2 kohm its pole sits near w R C = 1.5 and it swings less than its own input: 0.244 V peak to
peak a side at tt from 0.462 V, and 0.170 V from 0.315 V at ss, -25 C, 1.35 V (run v1). At that
point the gate lines swing 0.39 of the last stage's output, so 0.4 V at the gates needs 1.03 V
there, a gain of 6.0 from the pair, and the last stage gives 3.4. A wider pair and tail (v4) raised
the pair's swing to 0.358 V at tt, but the gate swing at ss, -25 C only to 0.327 V, for 0.16 mA
more.

The current row cannot be met by these chains. The input pair, the replica and the last stage take
1.46 mA at tt in the present chain before any stage between them is counted. The last stage's
nmos idles at the generator density with its gate at VBN and the loop sets the pfet to the same
current, so the stage runs class A at idle and its current grows with its swing. Biasing the stage 4
nmos gates of the present chain from a diode at about a sixth of that density (nfet_01v8_lvt 4 um,
fed through 50 kohm from VDD) cut the current at tt to 1.935 mA, but the gate swing at ss, -25 C,
1.35 V with the LO at 300 mVp fell to 0.327 V (runs ab4_tt and ab4_ssc). A lower idle costs the
gain that the small input of that stage needs at ss.

Behind the pairs the phase sigma falls from 2.06 to 0.81 degree, so the split-bias stages 2 and 3
carry most of the spread. The rest is mostly in the last stage, whose nmos current follows its own
threshold against VBN, since two pairs and a self-biased inverter gave 0.24 degree
(``lobuf-cml-chain.rst``). On the present chain the loop raised the sigma from 2.06 to 2.50
degrees. The self-bias of each pfet from its own output had corrected part of that side's
mismatch, and the shared pb likely does not.

Status
------

Open. On the present chain with the loop at 0.44 of the supply every swing, duty and crossing row is
met over the box on the schematic (run ol3_box). The 1.4 mA current and the 0.7 degree phase sigma
are missed with every chain tried, and the 0.4 V gate swing is missed behind the pairs. Besides the
replica's 0.45 mA, the 1.4 mA budget leaves about 0.95 mA for the chain, while the input pair and
the last stage alone take 1.01 to 1.22 mA in the chains measured part by part. The next step is an
input pair at about 0.2 mA, one split-bias stage whose nmos is long enough for matching, and a last
stage at a low idle on the loop that this stage drives hard enough to switch at ss. Its current at
tt is checked first.
