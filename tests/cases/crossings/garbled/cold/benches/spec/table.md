| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leakage into a node, \|I\| (schematic) | at most 2 | 1.5 | nA | cold | 1.5 | 1.5 | met on the schematic |
| Stretch: bandwidth | at least 25 | 24.5 | MHz | cold | 24.5 | 24.5 | missed on the schematic (stretch) |
