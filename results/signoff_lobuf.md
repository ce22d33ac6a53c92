<!-- copied by make record from /tmp/clone/build/signoff/lobuf/spec, written by signoff run signoff/lobuf.toml at 2026-12-25 00:10 UTC, verdict OPEN (netlists: the drawn block extracted, the rest of its bench schematic) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak-to-peak swing of LOGP and LOGN into the core's switch gates with the LO running; a switch pair steers all of In - Ip once the gate difference exceeds sqrt(2) Vov of a switch at In - Ip, about 0.34 V for the 0.07 V of dVgs in the plan, and 0.4 V keeps a margin above that | at least 0.4 | 0.01769 | V | ss_cold | 0.01769 | 0.68989 | missed |
| share of each LO period that LOGP and LOGN each spend above Vlodc; within 0.35 to 0.65 the two lines sit on the same side of Vlodc for under 30% of a period, and narrow pulses that still meet the swing row fail here | at least 0.35, at most 0.65 |  |  |  |  |  | not measured |
