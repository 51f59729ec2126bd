| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settle release, from the start of the supply ramp | no limit | 0.77599 | ms | tt | 0.44486 | 1.3691 | measured on the schematic (stretch) |
| Both inputs within 10 mV of their final dc from this time on | no limit | 0.051308 | ms | tt | 0.050314 | 0.052352 | measured on the schematic (stretch) |
| Both inputs within 1 mV of their final dc from this time on | no limit | 0.89581 | ms | tt | 0.88489 | 3.3682 | measured on the schematic (stretch) |
| Either input's distance from the operating point at the end of the 10 ms run | no limit | 0.64168 | mV | tt | 0.073833 | 0.77085 | measured on the schematic (stretch) |
