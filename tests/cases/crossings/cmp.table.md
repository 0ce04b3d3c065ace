| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset of every sample | at least -8, at most 8 | 9 | mV | {where} sample 2 | -2.5 | 9 | missed on the schematic |
| Offset, sigma over samples | at most 1 | 0.62 | mV | {where}, sigma of 2 samples | 0.62 | 0.62 | met on the schematic |
