Made by `make records-range` from what each of its runs printed in `build/records/range`. The call was

    signoff sim signoff/records/range.toml range --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/range

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| range | range.range_v | no limit | 1.1999 | tt | 0.91158 | 1.1999 | V | measured on the schematic (stretch) |
| range_charge | range.range_fc | no limit | 1224.8 | tt | 1022.6 | 1224.8 | fC | measured on the schematic (stretch) |
| held | range.held_v | no limit | 1.1203 | tt | 0.92081 | 1.2696 | V | measured on the schematic (stretch) |

## Runs of range

| Corner | range_v | range_fc | held_v | release | interp_mv | input_shift_mv | input_drift_mv_per_ms | held_fc | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.1999 | 1224.8 | 1.1203 | 0.00078096 | 0.58914 | 4.479 | 5.8929 | 1140.2 | completed |
| ss_cold | 1.0521 | 1178.7 | 0.92081 | 0.0013822 | 4.3312 | 663.86 | 526.32 | 1023 | completed |
| ss_hot | 0.91158 | 1022.6 | 0.94887 | 0.00086683 | 0.084944 | 0.62029 | 0.5098 | 1065.9 | completed |
| ff_hot | 1.1774 | 1084.8 | 1.2696 | 0.00044585 | 0.07914 | 0.62247 | 0.2994 | 1173.6 | completed |
