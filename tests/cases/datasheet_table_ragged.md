| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest pulse | at least 200 | 464.46 | mV | ss | 464.46 | met on the schematic |
