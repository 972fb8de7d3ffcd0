| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion constant k | at least 2.8, at most 5.2 | 2.5 | 1/V | ff_cold | 2.5 | 5.0 | missed on the schematic |
| Total power | at most 60 | 56.0 | uW | tt | 56.0 | 56.0 | met on the schematic |
| Model against transistors | at most 3 |  | % FS |  |  |  | not measured |
