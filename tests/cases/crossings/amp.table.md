| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain \|A\| at 4 GHz | at most 10 | 9.5 | dB | {where} | 9.5 | 9.5 | met |
| Reach to 10 GHz (stretch) | at most -10 | -9.25 | dB | {where} | -9.25 | -9.25 | missed (stretch) |
| Settling | at most 300 |  | ns |  |  |  | not measured |
