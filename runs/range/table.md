Made by `make records-range` from what each of its runs printed in `build/records/range`. The call was

    signoff sim signoff/records/range.toml range --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/range

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| range | range.range_v | no limit | 1.256 | tt | 0.95689 | 1.256 | V | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| range_charge | range.range_fc | no limit | 1281.4 | tt | 1072.8 | 1281.4 | fC | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| held | range.held_v | no limit | 1.146 | tt | 1.0226 | 1.3051 | V | printed by 3 of 4 runs, not judged because a run failed (stretch) |

## Runs of range

| Corner | range_v | range_fc | held_v | release | interp_mv | input_shift_mv | input_drift_mv_per_ms | held_fc | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.256 | 1281.4 | 1.146 | 0.00078467 | 0.028464 | 13.917 | 1.2981 | 1165.6 | completed |
| ss_cold |  |  |  | 0.0013863 |  |  |  |  | the gain is 0.843 % down at the last level (1370 fC); the staircase ends before 1 % |
| ss_hot | 0.95689 | 1072.8 | 1.0226 | 0.00087073 | 0.037888 | 8.2176 | 0.76864 | 1148.9 | completed |
| ff_hot | 1.2166 | 1120.2 | 1.3051 | 0.00044863 | 0.044064 | 6.9706 | 0.6768 | 1204.8 | completed |
