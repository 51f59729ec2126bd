Made by `make records-powerup` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/powerup.toml powerup --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/powerup

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| powerup_release | powerup.release_ms | no limit | 0.77599 | tt | 0.44486 | 1.3691 | ms | measured on the schematic (stretch) |
| powerup_settle10 | powerup.settle10_ms | no limit | 0.051308 | tt | 0.050314 | 0.052352 | ms | measured on the schematic (stretch) |
| powerup_settle1 | powerup.settle1_ms | no limit | 0.89581 | tt | 0.88489 | 3.3682 | ms | measured on the schematic (stretch) |
| powerup_end | powerup.end_mv | no limit | 0.64168 | tt | 0.073833 | 0.77085 | mV | measured on the schematic (stretch) |

## Runs of powerup

| Corner | release_ms | settle10_ms | settle1_ms | end_mv | Result |
|---|---|---|---|---|---|
| tt | 0.77599 | 0.051308 | 0.89581 | 0.64168 | completed |
| ss_cold | 1.3691 | 0.052075 | 1.387 | 0.1088 | completed |
| ss_hot | 0.85929 | 0.052352 | 0.88489 | 0.073833 | completed |
| ff_hot | 0.44486 | 0.050314 | 3.3682 | 0.77085 | completed |
