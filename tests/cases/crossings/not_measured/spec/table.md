| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up after the ramp | at most 10 |  | us |  |  |  | not measured |
