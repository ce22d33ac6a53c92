# Petfold

Petfold is a 2.5 GHz double-balanced down-conversion mixer for the low-IF receiver of a radio
microcontroller, built on SKY130 and supplied from a 1.35 to 1.65 V rail. It is a folded-switching
mixer with current reuse. A complementary inverter transconductor (M1 to M4) shares its current
with a folded NMOS switching quad, so the quad carries only In - Ip and its res_high_po loads drop
little DC. The RF at 2.51 GHz and the LO at 2.5 GHz give a 10 MHz IF, and the IF path is DC-coupled
through nfet_01v8_lvt source followers.

```
             RFP  RFN          (series coils of Q 8 and 50 ohm sources are in the testbenches)
              |    |
 VBN, VBP --> petfold_gm      M1, M2 nfet_01v8_lvt, M3, M4 pfet_01v8, MIM coupling and shunt,
              |V1P |V1N       20 kohm res_high_po gate bias; no common-mode feedback
 LOP, LON --> petfold_lobuf --> LOGP, LOGN --> petfold_quad   M5..M8 nfet_01v8_lvt, RL res_high_po
              (CMOS on VDD, AC-coupled into gate lines      |OUTP |OUTN
               biased at Vlodc from a switch replica)      petfold_ifbuf --> IFP, IFN
 petfold_biasn --> VBN         constant-gm, sensing start-up   (1 pF input filter, followers)
 petfold_biasp --> VBP         constant-gm, sensing start-up
 EN, PD (static) --> every block

 petfold_core = petfold_gm + petfold_quad; every block is drawn
```

## Results

Drawn blocks (`make picture`): the core, the LO buffer, the two generators and the IF buffer.

![petfold_core layout](doc/core_layout.png)
![petfold_lobuf layout](doc/lobuf_layout.png)
![petfold_biasn layout](doc/biasn_layout.png)
![petfold_biasp layout](doc/biasp_layout.png)
![petfold_ifbuf layout](doc/ifbuf_layout.png)

The figures come from the runs of `make test` on a clean clone on 2026-12-25 (00:10 UTC), copied
by `make record` into `results/signoff_NAME.csv` and `.md`, with the verdicts in
`results/verdicts.txt`. "petfold run" is `signoff run signoff/petfold.toml`: the core, both
generators and the IF buffer are simulated from their extracted layouts (capacitance only) and the
LO buffer from its schematic, with estimated wire loads between the blocks. Its table says "met on
the schematic" because one leaf is not extracted. "core run", "lobuf run", "bias run" and "ifbuf
run" are `signoff run signoff/NAME.toml`, each drawn block alone, extracted, in its own bench.
The typical corner is tt, 1.5 V, 27 C. The worst case is over the five corners, and for v1, v1_min
and the start-up rows over every process corner at -25/70 C and 1.35/1.65 V. The model rows come
from the `model` bench of the petfold run: the model in Icarus, with parameters fitted to
transistor runs of the same corner and netlists.

| figure | limit | tt | worst | run and bench | source | state |
|---|---|---|---|---|---|---|
| conversion gain | 9 dB at tt, 5 dB at every corner | 12.17 dB | 10.89 dB (sf_hot) | petfold run, gain | LO buffer schematic, rest extracted | met |
| gain with the LO 3 dB weaker | 5 dB at every corner | | 10.91 dB (sf_hot) | petfold run, gain | LO buffer schematic, rest extracted | met |
| gain at the 2 MHz IF | 9 dB at tt, 5 dB at tt and ss_cold | 12.20 dB | 11.07 dB (ss_cold) | petfold run, lowif | LO buffer schematic, rest extracted | met |
| 2 MHz gain against 10 MHz gain | within 0.5 dB | 0.031 dB | 0.040 dB (ss_cold) | petfold run, lowif | LO buffer schematic, rest extracted | met |
| IF offset sigma, 30 seeds | at most 15 mV | 2.52 mV | | petfold run, offset | LO buffer schematic, rest extracted | met |
| mismatch-free IF offset | within 5 mV at every corner | 0.013 mV | -0.108 mV (ss_cold) | petfold run, offset | LO buffer schematic, rest extracted | met |
| V1 | 0.2 to 0.6 V over the box | | 0.336 to 0.566 V | petfold run, op | LO buffer schematic, rest extracted | met |
| V1 minimum | at least 0.2 V over the box | | 0.216 V (sf, -25 C, 1.35 V) | petfold run, op | LO buffer schematic, rest extracted | met |
| V1 minimum, 30 seeds at sf, -25 C, 1.35 V | at least 0.2 V | | 0.174 V (seed 19), 10 of 60 values under | petfold run, op | LO buffer schematic, rest extracted | open |
| replica start-up injector, share of the mirror current | at most 1% over the box and 30 seeds | | 5.2e-5 % | petfold run, op | LO buffer schematic, rest extracted | met |
| switch drain headroom | at least 0.27 V at 1.35 V | | 0.492 V (ss_cold) | petfold run, op | LO buffer schematic, rest extracted | met |
| supply current | at most 7 mA at tt | 6.989 mA | | petfold run, op | LO buffer schematic, rest extracted | met |
| start-up, N generator | at most 5 us | | 0.58 us (sf, -25 C, 1.35 V) | petfold run, startup | LO buffer schematic, rest extracted | met |
| start-up, P generator | at most 5 us | | 0.42 us (ss, -25 C, 1.35 V) | petfold run, startup | LO buffer schematic, rest extracted | met |
| start-up, Vlodc replica | at most 5 us | | 0.68 us (sf, -25 C, 1.35 V) | petfold run, startup | LO buffer schematic, rest extracted | met |
| IIP3, two tones on transistors | at least -8 dBm | -2.26 dBm | -4.49 dBm (ss_cold) | petfold run, twotone | LO buffer schematic, rest extracted | met |
| IIP3 on the model | at least -8 dBm | -2.38 dBm | -4.53 dBm (ss_cold) | petfold run, model | model | met |
| model against transistor gain | within 1 dB | 0.005 dB | 0.010 dB (ss_cold) | petfold run, model | model against transistors | met |
| In - Ip per side, 30 seeds | at least 0.5 mA | | 1.11 mA | petfold run, offset | LO buffer schematic, rest extracted | met |
| V1 over 30 seeds | 0.2 to 0.6 V | | 0.424 to 0.485 V | petfold run, offset | LO buffer schematic, rest extracted | met |
| standby current (EN low) | at most 0.6 mA at tt | 0.486 mA | | petfold run, modes | LO buffer schematic, rest extracted | met |
| power-down current (PD high) | 2 uA at tt, 10 uA at every corner | 0.017 uA | 0.67 uA (ff_hot) | petfold run, modes | LO buffer schematic, rest extracted | met |
| DSB noise figure (stretch, an estimate from .noise) | 14 dB | 6.7 dB | 8.0 dB (ss_cold) | petfold run, noise | LO buffer schematic, rest extracted | met |
| LO leakage, 30 seeds (stretch) | -45 dBm | | -63.6 dBm | petfold run, offset | LO buffer schematic, rest extracted | met |
| DRC, LVS of every drawn block | zero errors, a match | | | core, lobuf, bias and ifbuf runs; make licon15 | extracted layout | met |
| V1 of the core alone | 0.2 to 0.6 V | 0.462 V | 0.422 to 0.528 V | core run | extracted layout | met |
| C(V1) of the core alone | at most 300 fF | 178.6 fF | 269.4 fF (sf_hot) | core run | extracted layout | met |
| LO buffer gate swing | at least 0.4 V | 0.616 V | 0.018 V (ss_cold) | lobuf run, block_lobuf | extracted layout | open |
| LO buffer gate duty | 0.35 to 0.65 | 0.538 | none at ss_cold | lobuf run, block_lobuf | extracted layout | open |
| generator currents In, Ip, In - Ip | 1.0 to 2.0, 0.15 to 0.9, 0.75 to 1.3 mA | 1.493, 0.415, 1.078 mA | 0.968 mA In - Ip (ss_cold) | bias run, block_bias | extracted layout | met |
| IF buffer gain and follower current | at least -3 dB and 0.44 mA | -2.48 dB, 0.702 mA | -2.91 dB, 0.456 mA (ss_cold) | ifbuf run, block_ifbuf | extracted layout | met |

The petfold run is `SIGNOFF OPEN` (v1_min_mc open), the lobuf run `SIGNOFF OPEN` (its gate swing
and duty at ss_cold), and the core, bias and ifbuf runs `SIGNOFF PASS`. `.ci/run` took 1363 s and 142 CPU-minutes on 8
cores on that clean clone, and printed each bench's share. On a slower machine, where the gain
deck at tt alone took three times as long, a clean clone of the same benches took 3064 s and 320
CPU-minutes, over the 30-minute and 180 CPU-minute target (row H2 of `doc/design_review.rst`).
The noise figure is an estimate from .noise with the switches held, as the design notes explain.
`make crossings` ran each block's shortest bench at the crossings of the ranges (slow and cold with
typical passives, fast and hot at 1.35 V, slow transistors with low passives, fast with high
passives) and met every row there (`results/crossings.txt`), and `make compression` put the input
1 dB compression point of each corner in `results/compression.txt`. Both ran on the netlists of the
petfold run, with the LO buffer from its schematic. The datasheet, `doc/datasheet.rst`, gives
every figure with its source and run, and the plots drawn from `results/`.

## Use

The typical results (every testbench at tt, one simulation a core):

    make

On a fresh clone this builds the layouts, installs the Python packages of `requirements.txt` where
they are missing, and runs the eleven testbenches in parallel. Timed with GNU time on a fresh clone
and an empty HOME, with nothing else running, it took 8 min 7 s of wall time and 47 CPU-minutes on
8 cores. The longest single run was the 2 MHz IF gain testbench (lowif), at about 6 minutes.

The tests that CI runs (the layouts, the licon.15 check of the layouts, the measurement tests, the model testbench, then the sign-off run of every configuration):

    make test

`signoff` is a required tool: it is installed on the design machines and judges every row of the
specification at every corner, and DRC, LVS and extraction of every drawn block. Its last line
decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, and `SIGNOFF FAIL` fails the run. The open items, with their measured
figures, are in `signoff/pending`, which CI prints. It now lists the drawn LO buffer's gate swing
and duty at ss_cold, the mixer's rows running on the LO buffer's schematic until that is mended
(with the drawn LO buffer, the gain at ss_cold and the supply current at tt fail), and V1's
minimum under mismatch (v1_min_mc), each with its best figure.

| target | what it does |
|---|---|
| `make layout` | draws the five blocks with `layout/core.py`, `lobuf.py`, `biasn.py`, `biasp.py` and `ifbuf.py` into `build/gds/`, with the klayout module of `$PYTHON_EXE` |
| `make licon15` | checks rule licon.15 of the kit, npc round each poly contact by 0.1 um, in the five GDS files with `layout/licon15.py`; `make test` runs it |
| `make picture` | redraws the five layout pictures `doc/*_layout.png` from those GDS files |
| `make compression` | sweeps the RF level through the gain bench at tt, ss_cold, ff_hot and fs_cold into `results/compression.txt` |
| `make offset-seeds` | runs the offset bench over 300 mismatch seeds at tt into `results/offset_seeds.txt` |
| `make lo-sensitivity` | runs the gain bench over seven LO levels at the five corners, from 50 ohm and from 1.5 kohm LO sources, into `results/lo_sensitivity.txt` (`LO_CORNERS=` and `LO_LEVELS=` narrow it) |
| `make wake` | runs the wake bench, EN rising from standby with the LO and RF running, at tt and ss_cold into `results/wake.txt` |
| `make gain-seeds` | runs the gain bench over 30 mismatch seeds at tt into `results/gain_seeds.txt` |
| `make model-sweep` | sweeps the level of two tones through the model at tt into `results/model_twotone_sweep.txt` |
| `make twotone-spectrum` | writes the two-tone IF spectrum at tt of the transistors and of the model into `results/twotone_spectrum_tt.txt` |
| `make record` | copies the table of the last `signoff run` of every configuration into `results/signoff_NAME.csv` and `.md`, and the verdicts into `results/verdicts.txt` (`RUNS=` names another build folder) |
| `make block-currents` | runs the `lobuf` bench, each block on its own supply, at the five corners into `results/block_currents.txt` |
| `make bias-seeds` | runs the `bias` bench over 30 mismatch seeds at tt into `results/bias_seeds.txt` |
| `make plots` | redraws the plots of the datasheet with `doc/plots.py` from `results/` |
| `make crossings` | runs op, startup, modes and gain at the crossings of the ranges (`benches/crossings.toml`) into `results/crossings.txt` |
| `make model-test` | runs the model's testbench in Icarus and Verilator on every parameter case (`doc/model.rst`) |
| `make model-params` | runs the model bench at the five corners, copies each corner's fitted parameters to `model/params/CORNER.txt` and writes `results/model.txt` (`MODEL_JOBS` corners at once, four simulations each) |

## Known issues

- The sign-off DRC does not check rule licon.15 of the kit, npc enclosing each poly contact by
  0.1 um. Its KLayout deck, `sky130A_mr.drc`, checks npc round poly contacts only inside
  areaid:core (licon.6), and the kit's Magic rules read GDS with `ignore NPC` and take npc as made
  round every contact. `make licon15` checks that one rule in the five drawn blocks, and `make
  test` runs it; in `.ci/run` on a clean clone on 2026-12-26 it found no short enclosure among
  the 190, 137, 126, 88 and 72 poly contacts of the core, LO buffer, N and P generators and IF
  buffer (`doc/failures/lobuf-layout-npc.rst` gives the one it found before).
- Run outside CI on 2026-12-26 on the same layouts, the kit's other KLayout deck, `sky130A.lydrc`,
  with its front-end rules switched on in a copy, finds no licon.15 fault but marks licon.7, licon.12, capm.10, m3.3ab and
  m4.5ab in some of the five blocks, where the sign-off DRC finds nothing. Those marks have not
  been sorted into faults of the layout and faults of that deck, and no check here runs that deck.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `petfold` with its wire-load estimates |
| `benches/` | ngspice testbenches, the shared source and match includes, and the measurement scripts |
| `layout/` | one klayout.db script for each drawn block, their shared drawing helpers, the licon.15 check `licon15.py`, and the script that draws the pictures |
| `model/` | the real-number model, its record driver and its testbench, and in `params/` the parameters that the model bench fitted at each corner |
| `signoff/` | `petfold.toml`, the locked limits it includes, one configuration for each drawn block alone (`core`, `lobuf`, `bias`, `ifbuf`), and the pending list |
| `tests/` | tests of the measurement scripts and of the licon.15 check, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its plots and `plots.py` that draws them, design notes, the design review table, the core layout picture and one note for each design failure |
| `results/` | recorded sweeps, each with the command that wrote it |

The references of the technique are "Low-voltage folded-switching mixer with current-reuse in
0.18 um CMOS" and "A folding mixer suitable for operation at low supply voltages".
