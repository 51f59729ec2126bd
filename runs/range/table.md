| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak swing of one output about the output common mode where the charge gain is 1 % below its small-signal value | no limit | 1.2251 | V | tt | 0.96003 | 1.2251 | measured on the schematic (stretch) |
| Antiphase Coriolis charge on each electrode at that swing | no limit | 1249.9 | fC | tt | 1076.4 | 1249.9 | measured on the schematic (stretch) |
| Swing a side at which the inputs' dc first drifts by 1 mV/ms under the staircase | no limit | 0.98946 | V | tt | 0.79694 | 1.1378 | measured on the schematic (stretch) |
