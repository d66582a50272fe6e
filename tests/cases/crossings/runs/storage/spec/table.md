| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| storage_cap | at least 430, at most 590 | 524.9 | fF | fast_high | 524.9 | 524.9 | met |
