| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model charge noise against .noise on transistors at the same corner: the worse of total and amplifier-only | at most 1.5 | 0.083728 | dB | ff_hot | 0.0076791 | 0.083728 | met on the schematic |
