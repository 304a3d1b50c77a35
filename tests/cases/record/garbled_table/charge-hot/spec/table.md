| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| net charge per cycle \| in phase | at least -10, at most 10 | 1.1834 | fC | hot vout=2.3 | -0.61525 | 1.1834 | met on the schematic |
| net charge within 5 fC | at least -5, at most 5 | 1.1834 | fC | hot vout=2.3 | met on the schematic (stretch) |
