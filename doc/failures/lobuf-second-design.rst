Second LO buffer design, not yet in the product
===============================================

The first LO buffer stops switching at ss, 1.35 V once drawn (``lobuf-layout-gate-swing.rst``),
so a second design was made on the schematic by the rules of the plan: every stage that gives gain
at 2.5 GHz runs at an overdrive set by the generators. It is a resistor-loaded input pair of
nfet_01v8_lvt (6 um a side, 1.3 kohm loads, about 0.3 mA from VBN) followed on each side by three
split-bias stages, whose nmos gates are coupled from the stage before and biased from VBN through
40 kohm and whose pfet_01v8_lvt gates are biased from their own outputs through 40 kohm. The last
stage (10 um nmos, 16 um pmos) drives Cc. The input MIMs, Cc, Rb and the Vlodc replica are those of
the first design.

The product still carries the first design, because the second one misses three of its budgets.
Its figures, from the block testbench on the schematic over every process corner at -25 and 70 C
and 1.35 and 1.65 V, with the LO at 600 and 300 mVp:

.. list-table::
   :header-rows: 1

   * - quantity
     - budget
     - second design, schematic
     - note
   * - gate swing of LOGP and LOGN
     - at least 0.4 V
     - 0.41 to 0.71 V
     - ``lobuf-split-stage-gain.rst``
   * - duty above Vlodc
     - 0.35 to 0.65
     - 0.457 to 0.519
     - ``lobuf-shared-duty.rst``
   * - crossing of LOGP and LOGN against Vlodc
     - within 25 mV
     - 31.6 mV (fs, -25 C, 1.65 V)
     - ``lobuf-shared-duty.rst``
   * - buffer current at tt, replica included
     - at most 1.4 mA
     - 2.106 mA
     - ``lobuf-current-phase.rst``
   * - phase sigma against the LO input, 30 seeds at tt
     - at most 0.7 degree
     - 2.06 degrees
     - ``lobuf-current-phase.rst``
   * - mixer supply current at tt (``op`` bench)
     - at most 7 mA
     - 7.218 mA
     - ``lobuf-current-phase.rst``

The start-up drift that its first bias filter caused is mended in ``lobuf-startup-drift.rst``, and
three shorter chains are compared in ``lobuf-cml-chain.rst``. These figures came from runs of
``signoff sim signoff/lobuf.toml block_lobuf --schematic`` with a block testbench that also printed
the crossing level, the swing of every stage and the phase of the gate lines against the LO input,
and with rows over the box at both LO levels. That testbench and those rows go into
``signoff/lobuf.toml`` with the design that they judge, so the block testbench of this release
prints only the gate swing, the duty, Vlodc and the supply current.

The chain of the second design, between the LO input pins and the gate lines (the enable decode
and the Vlodc replica are unchanged):

.. code-block:: spice

   * input pair
   xcinp LOP gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   xcinn LON gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   * pair gates biased from the output common mode, so the tail keeps its drain at 1.35 v
   xrgp cm gp VSS sky130_fd_pr__res_high_po w=0.69 l=40
   xrgn cm gn VSS sky130_fd_pr__res_high_po w=0.69 l=40
   xrtp dp cm VSS sky130_fd_pr__res_high_po w=0.35 l=60
   xrtn dn cm VSS sky130_fd_pr__res_high_po w=0.35 l=60
   * 6 um a side for matching, since the phase spread is set mostly here
   xm1a dp gp tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
   xm1b dn gn tail VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
   * about 1.3 kohm against about 30 fF on dp, wiring included
   xrlp VDD dp VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
   xrln VDD dn VSS sky130_fd_pr__res_high_po w=1.41 l=4.5
   * about 0.3 mA at tt from VBN, 0.2 mA at ss_cold
   xmt tail VBN tails VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
   xmts tails ON VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

   * split-bias stages
   * Each nmos gate is coupled from the stage before and biased from VBN, so it idles at the
   * generator density at every corner. Each pmos gate is coupled from the same node and biased from its
   * own output through 40 kohm, so the pmos finds the nmos current and the output settles near the
   * middle of its swing.
   * stage 2, small for little load on dp
   xc2np dp a2np sky130_fd_pr__cap_mim_m3_1 w=4 l=4
   xc2pp dp a2pp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
   xr2np VBN a2np VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr2pp b2p a2pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm2np b2p a2np VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
   xm2pp b2p a2pp VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
   xc2nn dn a2nn sky130_fd_pr__cap_mim_m3_1 w=4 l=4
   xc2pn dn a2pn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
   xr2nn VBN a2nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr2pn b2n a2pn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm2nn b2n a2nn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
   xm2pn b2n a2pn VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

   * stage 3, fanout near two
   xc3np b2p a3np sky130_fd_pr__cap_mim_m3_1 w=5 l=5
   xc3pp b2p a3pp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
   xr3np VBN a3np VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr3pp b3p a3pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm3np b3p a3np VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
   xm3pp b3p a3pp VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
   xc3nn b2n a3nn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
   xc3pn b2n a3pn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
   xr3nn VBN a3nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr3pn b3n a3pn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm3nn b3n a3nn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
   xm3pn b3n a3pn VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

   * stage 4 into the gate lines
   * The pmos is 1.6 times the nmos, which puts the shared duty of both lines nearest 0.5 between sf at
   * 1.35 v and fs at 1.65 v.
   xc4np b3p a4np sky130_fd_pr__cap_mim_m3_1 w=7 l=7
   xc4pp b3p a4pp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   xr4np VBN a4np VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr4pp b4p a4pp VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm4np b4p a4np VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
   xm4pp b4p a4pp VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
   xc4nn b3n a4nn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
   xc4pn b3n a4pn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
   xr4nn VBN a4nn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xr4pn b4n a4pn VSS sky130_fd_pr__res_high_po w=0.35 l=40
   xm4nn b4n a4nn VSS VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
   xm4pn b4n a4pn VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

   * wire-load estimates
   cwdp dp VSS 15f
   cwdn dn VSS 15f
   cwb2p b2p VSS 8f
   cwb2n b2n VSS 8f
   cwb3p b3p VSS 8f
   cwb3n b3n VSS 8f
   cwb4p b4p VSS 12f
   cwb4n b4n VSS 12f

   * gate-line coupling, 77 fF for about 0.28 v each way
   xccp b4p LOGP sky130_fd_pr__cap_mim_m3_1 w=6 l=6
   xccn b4n LOGN sky130_fd_pr__cap_mim_m3_1 w=6 l=6
   * about 15 kohm, so rb (cc + cgate) is near 3 ns
   xrbp VLODC LOGP VSS sky130_fd_pr__res_high_po w=0.35 l=14.5
   xrbn VLODC LOGN VSS sky130_fd_pr__res_high_po w=0.35 l=14.5

A common-mode loop on the last stage then brought the crossing under 25 mV over the box, but not
the current or the phase sigma (``lobuf-cm-loop-stage.rst``).

Status: open. The 1.4 mA budget leaves about 0.95 mA for the chain besides the replica's 0.45 mA,
and every chain tried that swung the gate lines 0.4 V at ss, -25 C, 1.35 V drew 1.9 mA or more at
tt.
