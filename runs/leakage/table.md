| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Either input's dc against the output common mode, at the operating point under the leakage | at most 50 |  | mV |  |  |  | not measured (stretch) |
| Differential charge gain magnitude against 1/C_FB under the leakage | at most 3 |  | % |  |  |  | not measured (stretch) |
