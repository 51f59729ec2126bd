Made by `make records-noise` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/noise.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/noise

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| model_noise | model.noise_err_db | at most 1.5 | 0.083728 | ff_hot | 0.0076791 | 0.083728 | dB | met on the schematic |

## Runs of model

| Corner | noise_err_db | Result |
|---|---|---|
| tt | 0.082211 | completed |
| ss_cold | 0.0076791 | completed |
| ss_hot | 0.082307 | completed |
| ff_hot | 0.083728 | completed |
