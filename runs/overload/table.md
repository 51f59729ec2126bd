| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The circuit ends the run in the intended state (1), not with both inputs near ground or any other state (0) | at least 1 |  |  |  |  |  | not measured |
| From the burst's end until the differential amplitude is within 1 % and every input and output dc within 1 mV of its level before the burst | no limit |  | us |  |  |  | not measured (stretch) |
| Largest change of either input's dc over a period during the burst | no limit |  | mV |  |  |  | not measured (stretch) |
