| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest phase-mean current into vdd over a CDS frame | at most 45 | 43.148 | uA | ss_hot | 40.5 | 43.148 | met |
| output current with equal samples of a 20 uA pixel current | at least -200, at most 200 | -169.37 | nA | ss_hot vout=1.0 | -169.37 | 150 | met |
| area | at most 400 | 390.3 | um2 | the bounding box of cds_cell | 390.3 | 390.3 | met (stretch) |
