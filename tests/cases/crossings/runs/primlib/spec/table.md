| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switch_ron_mid | at most 49000 | 3.1093e+05 | ohm | slow_low vcm=0.9 | 2001 | 3.1093e+05 | missed |
