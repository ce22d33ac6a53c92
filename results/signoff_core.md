<!-- copied by make record from /tmp/clone/build/signoff/core/spec, written by signoff run signoff/core.toml at 2026-12-25 00:10 UTC, verdict PASS (netlists: the drawn block extracted, the rest of its bench schematic) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC level of V1P and V1N with one switch of each side on, the core alone | at least 0.2, at most 0.6 | 0.52787 | V | ff_hot | 0.4219 | 0.52787 | met |
| driving-point capacitance of V1P and V1N at 2.5 GHz with one switch of each side on, the gain budget of the V1 pole | at most 300 | 269.39 | fF | sf_hot | 137.8 | 269.39 | met |
