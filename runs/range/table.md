| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak swing of one output about the output common mode where the charge gain is 1 % below its small-signal value | no limit |  | V |  |  |  | not measured (stretch) |
| Antiphase Coriolis charge on each electrode at that swing | no limit |  | fC |  |  |  | not measured (stretch) |
| Swing a side at which the inputs' dc first drifts by 1 mV/ms under the staircase | no limit |  | V |  |  |  | not measured (stretch) |
