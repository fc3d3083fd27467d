| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leakage into a node, \|I\| (schematic) | at most 2 |  | nA |  |  |  | not measured |
| Stretch: bandwidth | at least 25 | 31 | MHz | hot | 31 | 31 | met on the schematic (stretch) |
