| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual | at least -200, at most 200 | 1874.1 | nA | slow_low vout=1.4 | -150.2 | 1874.1 | missed |
| residual_mc | at least -1000, at most 1000 |  |  |  |  |  | not measured |
| idle_vdd | at most 0.1 | 0.022625 | uA | fast_high | 4.1e-05 | 0.022625 | met |
