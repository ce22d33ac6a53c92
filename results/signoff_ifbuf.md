<!-- copied by make record from /tmp/clone/build/signoff/ifbuf/spec, written by signoff run signoff/ifbuf.toml at 2026-12-25 00:10 UTC, verdict PASS (netlists: the drawn block extracted, the rest of its bench schematic) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain from OUTP-OUTN to IFP-IFN at 10 MHz, fed from the core's output resistance into the IF load; the gain budget gives the followers -2.2 dB, and -3 dB keeps 0.8 dB of it | at least -3 | -2.9142 | dB | ss_cold | -2.9142 | -2.2246 | met |
| idle current of each follower, at least twice the 0.22 mA peak that two -25 dBm tones drive into the 500 ohm half-load | at least 0.44 | 0.45567 | mA | ss_cold | 0.45567 | 0.97853 | met |
