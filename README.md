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

 petfold_core = petfold_gm + petfold_quad, the drawn block
```

![petfold_core layout](doc/core_layout.png)

## Results

The figures come from two runs. "petfold run" is `signoff run signoff/petfold.toml`, in which the
core is simulated from its extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads between the blocks; its table calls that state "met on the
schematic" because not every block is drawn. "core run" is `signoff run signoff/core.toml`, the
drawn core alone. The typical corner is tt, 1.5 V, 27 C. The worst case is over the five corners,
and for v1 and the start-up rows over every process corner at -25/70 C and 1.35/1.65 V. The two
model rows come from the `model` bench of the petfold run: the model in Icarus, with parameters
fitted to transistor runs of the same corner (extracted core, other blocks schematic).
`make model-params` runs the same bench at the five corners and keeps the fitted parameters in
`model/params/`; it gives exactly the same model figures.

| figure | limit | tt | worst | run and bench | source | state |
|---|---|---|---|---|---|---|
| conversion gain | 9 dB at tt, 5 dB at every corner | 12.32 dB | 11.12 dB (sf_hot) | petfold run, gain | extracted core | met |
| gain with the LO 3 dB weaker | 5 dB at every corner | 12.29 dB | 11.06 dB (sf_hot) | petfold run, gain | extracted core | met |
| IF offset sigma, 30 seeds | at most 15 mV | 2.61 mV | | petfold run, offset | extracted core | met |
| mismatch-free IF offset | within 5 mV at every corner | 0.13 mV | 0.17 mV (ff_hot) | petfold run, offset | extracted core | met |
| V1 | 0.2 to 0.6 V over the box | 0.415 V | 0.323 to 0.510 V | petfold run, op | extracted core | met |
| V1 minimum | at least 0.2 V | 0.337 V | 0.253 V (sf_hot) | petfold run, op | extracted core | met |
| switch drain headroom | at least 0.27 V at 1.35 V | | 0.573 V (ss_cold) | petfold run, op | extracted core | met |
| supply current | at most 7 mA at tt | 6.61 mA | | petfold run, op | extracted core | met |
| start-up, N generator | at most 5 us | | 0.43 us (ss_cold, -25 C, 1.35 V) | petfold run, startup | extracted core | met |
| start-up, P generator | at most 5 us | | 0.20 us (ss_cold, 70 C, 1.65 V) | petfold run, startup | extracted core | met |
| start-up, Vlodc replica | at most 5 us | | 0.48 us (ss_cold, -25 C, 1.35 V) | petfold run, startup | extracted core | met |
| IIP3, two tones on transistors | at least -8 dBm | -2.66 dBm | -3.97 dBm (ss_cold) | petfold run, twotone | extracted core | met |
| IIP3 on the model | at least -8 dBm | -2.73 dBm | -3.93 dBm (ss_cold) | petfold run, model | model | met |
| model against transistor gain | within 1 dB | 0.017 dB | 0.017 dB (tt) | petfold run, model | model against extracted core | met |
| In - Ip per side, 30 seeds | at least 0.5 mA | | 0.95 mA | petfold run, offset | extracted core | met |
| V1 over 30 seeds | 0.2 to 0.6 V | | 0.359 to 0.445 V | petfold run, offset | extracted core | met |
| standby current (EN low) | at most 0.6 mA at tt | 0.486 mA | | petfold run, modes | extracted core | met |
| power-down current (PD high) | 2 uA at tt, 10 uA at every corner | 0.014 uA | 0.52 uA (ff_hot) | petfold run, modes | extracted core | met |
| DSB noise figure (stretch, an estimate from .noise) | 14 dB | 6.4 dB | 7.7 dB (ss_cold) | petfold run, noise | extracted core | met |
| LO leakage, 30 seeds (stretch) | -45 dBm | | -65.1 dBm | petfold run, offset | extracted core | met |
| DRC, LVS of the core | zero errors, a match | | | core run | extracted layout | met |
| V1 of the core alone | 0.2 to 0.6 V | 0.462 V | 0.433 to 0.528 V | core run, core | extracted layout | met |
| C(V1) of the core alone | at most 300 fF | 67.8 fF | 79.2 fF (ss_cold) | core run, core | extracted layout | met |

The noise figure is an estimate from .noise with the switches held, as the design notes explain.
`make crossings` ran each block's shortest bench at the crossings of the ranges (slow and cold with
typical passives, fast and hot at 1.35 V, slow transistors with low passives, fast with high
passives) and met every row there (`results/crossings.txt`). `make compression` puts the input
1 dB compression point of each corner in `results/compression.txt`. The datasheet,
`doc/datasheet.rst`, gives every figure with its source and run, and the plots drawn from `results/`.

## Use

The typical results (every testbench at tt):

    make

The tests that CI runs (the core layout, the measurement tests, the model testbench, then both sign-off runs):

    make test

`signoff` is a required tool: it is installed on the design machines and judges every row of the
specification at every corner, and DRC, LVS and extraction of the drawn core. Its last line
decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`, and `SIGNOFF FAIL` fails the run. The open items, with their measured
figures, are in `signoff/pending`, which CI prints. It now lists the drawn LO buffer's gate swing
and duty at ss_cold, the mixer's rows running on the LO buffer's schematic until that is mended,
and V1's minimum under mismatch (v1_min_mc), each with its best figure. The figures in the table
above are from the petfold run made before the generators and the IF buffer were drawn, and have
not been refreshed from a run with them extracted.

| target | what it does |
|---|---|
| `make layout` | draws the core with `layout/core.py` into `build/gds/petfold_core.gds`, with the klayout module of `$PYTHON_EXE` |
| `make picture` | redraws `doc/core_layout.png` from that GDS |
| `make compression` | sweeps the RF level through the gain bench at tt, ss_cold, ff_hot and fs_cold into `results/compression.txt` |
| `make offset-seeds` | runs the offset bench over 300 mismatch seeds at tt into `results/offset_seeds.txt` |
| `make model-sweep` | sweeps the level of two tones through the model at tt into `results/model_twotone_sweep.txt` |
| `make twotone-spectrum` | writes the two-tone IF spectrum at tt of the transistors and of the model into `results/twotone_spectrum_tt.txt` |
| `make record` | copies the table of the last `signoff run signoff/petfold.toml` into `results/signoff_values.csv` and `results/signoff_table.md` |
| `make plots` | redraws the plots of the datasheet with `doc/plots.py` from `results/` |
| `make crossings` | runs op, startup, modes and gain at the crossings of the ranges (`benches/crossings.toml`) into `results/crossings.txt` |
| `make model-test` | runs the model's testbench in Icarus and Verilator on every parameter case (`doc/model.rst`) |
| `make model-params` | runs the model bench at the five corners, copies each corner's fitted parameters to `model/params/CORNER.txt` and writes `results/model.txt` (`MODEL_JOBS` corners at once, four simulations each) |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `petfold` with its wire-load estimates |
| `benches/` | ngspice testbenches, the shared source and match includes, and the measurement scripts |
| `layout/` | the klayout.db script that draws the core, and the script that draws its picture |
| `model/` | the real-number model, its record driver and its testbench, and in `params/` the parameters that the model bench fitted at each corner |
| `signoff/` | `petfold.toml`, the locked limits it includes, `core.toml` for the drawn core, and the pending list |
| `tests/` | tests of the measurement scripts, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its plots and `plots.py` that draws them, design notes, the design review table, the core layout picture and one note for each design failure |
| `results/` | recorded sweeps, each with the command that wrote it |

The references of the technique are "Low-voltage folded-switching mixer with current-reuse in
0.18 um CMOS" and "A folding mixer suitable for operation at low supply voltages".
