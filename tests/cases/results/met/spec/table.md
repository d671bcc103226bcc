| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply and bias power | at most 11 | 9.8 | mW | tt | 9.8 | 9.8 | met on the schematic |
| midband differential transimpedance | at least 62 | 67.1 | dBOhm | tt cpd=0.2p | 67.1 | 67.1 | met on the schematic |
