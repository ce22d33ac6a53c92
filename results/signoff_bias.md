<!-- copied by make record from /tmp/clone/build/signoff/bias/spec, written by signoff run signoff/bias.toml at 2026-12-25 00:10 UTC, verdict PASS (netlists: the drawn block extracted, the rest of its bench schematic) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current of each copy of M1, drain at 0.33 V and gate fed from VBN through its 20 kohm resistor. In - Ip of 0.75 to 1.3 mA with Ip of 0.2 to 0.8 mA over the corners leaves In about 1.0 to 2.0 mA | at least 1, at most 2 | 1.1879 | mA | ss_cold | 1.1879 | 1.7968 | met |
| current of each copy of M3, drain at 0.33 V and gate fed from VBP through its 20 kohm resistor, held to one third to twice its 0.45 mA budget because Ip moves by more than half over temperature and with the pmos threshold | at least 0.15, at most 0.9 | 0.21944 | mA | ss_cold | 0.21944 | 0.7956 | met |
| In - Ip of each side from the two generators, the quad current budget over the corners | at least 0.75, at most 1.3 | 0.96849 | mA | ss_cold | 0.96849 | 1.0779 | met |
| VBN within 2% of its settled value, from the end of a 10 us supply ramp and from PD falling | at most 5 | 0.50062 | us | ss_cold | 0 | 0.50062 | met |
| VBP within 2% of its settled value, from the end of a 10 us supply ramp and from PD falling | at most 5 | 0.43062 | us | ss_cold | 0 | 0.43062 | met |
