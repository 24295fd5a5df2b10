| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cutoff after trim | at least 9.5, at most 10.5 | 9.31 | MHz | ss_rc_low vdd=1.71 temp=27 | 9.31 | 9.62 | missed on the schematic |
| Passband gain | at least -0.5, at most 0.5 | -0.2 | dB | ss_rc_low | -0.2 | -0.2 | met on the schematic |
