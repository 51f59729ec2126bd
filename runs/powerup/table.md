Made by `make records-powerup` from what each of its runs printed in `build/records/powerup`. The call was

    signoff sim signoff/records/powerup.toml powerup powerup_signals --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/powerup

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| powerup_release | powerup.release_ms | no limit | 0.77599 | tt | 0.44486 | 1.3691 | ms | measured on the schematic (stretch) |
| powerup_settle10 | powerup.settle10_ms | no limit | 0.051308 | tt | 0.050314 | 0.052352 | ms | measured on the schematic (stretch) |
| powerup_settle1 | powerup.settle1_ms | no limit | 0.89581 | tt | 0.88489 | 3.3682 | ms | measured on the schematic (stretch) |
| powerup_end | powerup.end_mv | no limit | 0.64168 | tt | 0.073833 | 0.77085 | mV | measured on the schematic (stretch) |
| capture_offset | powerup_signals.offset_mv | no limit | -162.65 | tt | -165.01 | 201.97 | mV | measured on the schematic (stretch) |
| capture_amplitude | powerup_signals.amplitude_mv | no limit | 201.82 | tt | 182.99 | 223.96 | mV | measured on the schematic (stretch) |

## Runs of powerup

| Corner | release_ms | settle10_ms | settle1_ms | end_mv | release | Result |
|---|---|---|---|---|---|---|
| tt | 0.77599 | 0.051308 | 0.89581 | 0.64168 | 0.00078286 | completed |
| ss_cold | 1.3691 | 0.052075 | 1.387 | 0.1088 | 0.0013843 | completed |
| ss_hot | 0.85929 | 0.052352 | 0.88489 | 0.073833 | 0.00086819 | completed |
| ff_hot | 0.44486 | 0.050314 | 3.3682 | 0.77085 | 0.00044706 | completed |

## Runs of powerup_signals

| Corner | offset_mv | amplitude_mv | release | Result |
|---|---|---|---|---|
| tt | -162.65 | 201.82 | 0.00078286 | completed |
| ss_cold | -165.01 | 183.72 | 0.0013843 | completed |
| ss_hot | 28.293 | 182.99 | 0.00086819 | completed |
| ff_hot | 201.97 | 223.96 | 0.00044707 | completed |
