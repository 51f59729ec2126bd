| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential charge gain magnitude against 1/C_FB, C_FB measured at the same corner | at most 3 | 0.19639 | % | ff_hot temp=80.0 | 0.099095 | 0.19639 | met on the schematic |
| Feedback pole (pseudo-resistor with C_FB), at least four times below 31.8 kHz | at most 7.95 | 0.018288 | kHz | ff_hot temp=-40.0 | 0.010769 | 0.018288 | met on the schematic |
| Feedback pole between 4 and 40 Hz, so the pseudo-resistor stays between 4 and 40 Gohm both ways | at least 0.004, at most 0.04 | 0.010769 | kHz | ss_hot temp=80.0 | 0.010769 | 0.018288 | met on the schematic |
