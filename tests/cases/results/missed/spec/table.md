| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise to 1 GHz, stretch goal | at most 450 | 488.3 | nA | tt cpd=0.4p | 488.3 | 488.3 | missed on the schematic |
