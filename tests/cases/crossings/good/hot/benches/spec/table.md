| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Leakage into a node, \|I\| (schematic) | at most 2 | 2.5 | nA | hot | 2.5 | 2.5 | missed on the schematic |
| Stretch: bandwidth | at least 25 | 31 | MHz | hot | 31 | 31 | met on the extracted layout (stretch) |
