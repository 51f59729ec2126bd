Made by `make records-range` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/range.toml range --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/range

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| range | range.range_v | no limit | 1.2251 | tt | 0.96003 | 1.2251 | V | measured on the schematic (stretch) |
| range_charge | range.range_fc | no limit | 1249.9 | tt | 1076.4 | 1249.9 | fC | measured on the schematic (stretch) |
| held | range.held_v | no limit | 0.98946 | tt | 0.79694 | 1.1378 | V | measured on the schematic (stretch) |

## Runs of range

| Corner | range_v | range_fc | held_v | Result |
|---|---|---|---|---|
| tt | 1.2251 | 1249.9 | 0.98946 | completed |
| ss_cold | 1.0343 | 1158.4 | 0.79694 | completed |
| ss_hot | 0.96003 | 1076.4 | 0.80221 | completed |
| ff_hot | 1.2196 | 1122.9 | 1.1378 | completed |
