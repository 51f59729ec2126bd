Made by `make records-temperature` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/temperature.toml gain --corner tt,ss_hot,ff_hot --at temp=-40,-20,0,27,50,80 -j 2 --out build/records/temperature

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| gain | gain.err_pct | at most 3 | 0.19639 | ff_hot temp=80.0 | 0.099095 | 0.19639 | % | met on the schematic |
| fb_pole | gain.fp_khz | at most 7.95 | 0.018288 | ff_hot temp=-40.0 | 0.010769 | 0.018288 | kHz | met on the schematic |
| fb_window | gain.fp_khz | at least 0.004, at most 0.04 | 0.010769 | ss_hot temp=80.0 | 0.010769 | 0.018288 | kHz | met on the schematic |

## Runs of gain

| Corner | temp | err_pct | fp_khz | Result |
|---|---|---|---|---|
| tt | -40 | 0.099095 | 0.014224 | completed |
| tt | -20 | 0.1078 | 0.014026 | completed |
| tt | 0 | 0.11758 | 0.013868 | completed |
| tt | 27 | 0.13269 | 0.01368 | completed |
| tt | 50 | 0.14772 | 0.013547 | completed |
| tt | 80 | 0.17143 | 0.01342 | completed |
| ss_hot | -40 | 0.10009 | 0.01139 | completed |
| ss_hot | -20 | 0.10774 | 0.011246 | completed |
| ss_hot | 0 | 0.11645 | 0.011131 | completed |
| ss_hot | 27 | 0.13022 | 0.010999 | completed |
| ss_hot | 50 | 0.14436 | 0.010899 | completed |
| ss_hot | 80 | 0.16798 | 0.010769 | completed |
| ff_hot | -40 | 0.11123 | 0.018288 | completed |
| ff_hot | -20 | 0.12189 | 0.018001 | completed |
| ff_hot | 0 | 0.13375 | 0.017761 | completed |
| ff_hot | 27 | 0.15182 | 0.017522 | completed |
| ff_hot | 50 | 0.16945 | 0.017371 | completed |
| ff_hot | 80 | 0.19639 | 0.017492 | completed |
