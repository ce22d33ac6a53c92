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
              (last stage on VLOH, regulated to a switch replica)  |OUTP |OUTN
 petfold_biasn --> VBN         constant-gm, sensing start-up      petfold_ifbuf --> IFP, IFN
 petfold_biasp --> VBP         constant-gm, sensing start-up
 EN, PD (static) --> every block

 petfold_core = petfold_gm + petfold_quad, the block to be drawn
```

## Results

Figures from `signoff run signoff/petfold.toml` on the schematic with estimated wire loads (the
core is not drawn yet, so nothing here is from an extracted layout, and the model is not built).
The typical corner is tt, 1.5 V, 27 C. The worst case is over the five corners, and for v1 over
every process corner at -25/70 C and 1.35/1.65 V.

| figure | limit | tt | worst | bench | state |
|---|---|---|---|---|---|
| conversion gain | 9 dB at tt, 5 dB at every corner | 12.11 dB | 6.66 dB (ss_cold) | gain | met on the schematic |
| IF offset sigma, 30 seeds | at most 15 mV | 4.27 mV | | offset | met on the schematic |
| V1 | 0.2 to 0.6 V | 0.290 V | 0.048 V (sf_hot, -25 C, 1.35 V) | op | missed at 1.35 V, pending |
| supply current | at most 7 mA at tt | 6.40 mA | | op | met |
| start-up, N generator | at most 5 us | | 0.42 us (ss_cold, -25 C, 1.35 V) | startup | met |
| start-up, P generator | at most 5 us | | 0.20 us (ss_cold, 70 C, 1.65 V) | startup | met |
| IIP3 | at least -8 dBm, on the model | | | model | not built, pending |
| model against transistor gain | within 1 dB | | | model | not built, pending |
| DSB noise figure (stretch, an estimate from .noise) | 14 dB | 11.05 dB | 13.95 dB (ss_cold) | noise | met |
| LO leakage, 30 seeds (stretch) | -45 dBm | | -60.2 dBm | offset | met |
| In - Ip per side, 30 seeds | at least 0.5 mA | | 0.94 mA | offset | met |
| V1 over 30 seeds | 0.2 to 0.6 V | | 0.227 V | offset | met |
| mismatch-free IF offset | within 5 mV at every corner | 0.00 mV | 0.00 mV | offset | met on the schematic |
| standby current (EN low) | at most 0.6 mA at tt | 0.486 mA | | modes | met |
| power-down current (PD high) | 2 uA at tt, 10 uA at every corner | 0.053 uA | 3.64 uA (ff_hot) | modes | met |
| VLOH loop phase margin | at least 45 degrees | 59.7 deg | 56.3 deg (fs_cold) | lostab | met |

`make compression` (gain bench on the schematic) puts the input 1 dB compression point at -14.0 dBm
at tt and -14.7 dBm at ss_cold and fs_cold, recorded in `results/compression.txt`.

## Use

The typical results (every testbench at tt, on the schematic):

    make

The tests that CI runs (the measurement tests, then the whole sign-off):

    make test

`signoff` is a required tool: it is installed on the design machines and judges every row of the
specification at every corner. Its last line decides. Only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and
`SIGNOFF FAIL` fails the run. The open items, with their measured figures, are in
`signoff/pending`, which CI prints.

`make compression` sweeps the RF level through the gain bench on transistors at tt, ss_cold and
fs_cold and writes the input 1 dB compression point of each corner to `results/compression.txt`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top level `petfold` with its wire-load estimates |
| `benches/` | ngspice testbenches, the shared source and match includes, and the measurement scripts |
| `signoff/` | `petfold.toml`, the locked limits it includes, and the pending list |
| `tests/` | tests of the measurement scripts, their inputs in `tests/cases/` |
| `doc/` | design notes, the design review table and one note for each design failure |
| `results/` | recorded sweeps, each with the command that wrote it |

The references of the technique are "Low-voltage folded-switching mixer with current-reuse in
0.18 um CMOS" and "A folding mixer suitable for operation at low supply voltages".
