| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest pulse | at least 200 | 464.46 | mV | ss | 464.46 | 573.89 | met on the schematic |
| errors with mismatch | at most 0 | 16 |  | tt sample 7 | 0 | 16 | missed on the schematic |
| words to train | at most 4096 | 206 |  | tt | 200 | 206 | met |
