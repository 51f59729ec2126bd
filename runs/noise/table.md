Made by `make records-noise` from what each of its runs printed in `build/records/noise`. The call was

    signoff sim signoff/records/noise.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/records/noise

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| model_noise | model.noise_err_db | at most 1.5 | 0.1061 | ff_hot | 0.038546 | 0.1061 | dB | met on the schematic |

## Runs of model

| Corner | noise_err_db | model_total_ac | spice_total_ac | model_amp_ac | spice_amp_ac | model_gain_err_pct | spice_gain_err_pct | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 0.1043 | 0.74465 | 0.74462 | 0.044398 | 0.043868 | 0.18488 | 0.18408 | completed |
| ss_cold | 0.038546 | 0.65639 | 0.65638 | 0.040568 | 0.040389 | 0.14115 | 0.14032 | completed |
| ss_hot | 0.10194 | 0.80798 | 0.80794 | 0.052245 | 0.051635 | 0.22333 | 0.22283 | completed |
| ff_hot | 0.1061 | 0.80761 | 0.80758 | 0.046267 | 0.045705 | 0.26507 | 0.26425 | completed |
