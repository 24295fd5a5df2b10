| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up after the ramp | at most 10 | 0.38 | us | ss_cold ramp=100n | 0.38 | 0.38 | met on the schematic |
