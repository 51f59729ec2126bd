Made by `make records-overload` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/overload.toml overload --corner tt_burst,ss_cold_burst,ss_hot_burst,ff_hot_burst -j 2 --out build/records/overload

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| end_state | overload.end_state | at least 1 | 0 | tt_burst | 0 | 0 |  | printed by 4 of 4 runs, not judged because a run failed |
| recovery | overload.recovery_us | no limit |  |  |  |  | us | not printed by any run (stretch) |
| burst_excursion | overload.excursion_mv | no limit | 1146.8 | tt_burst | 882.7 | 1382 | mV | printed by 4 of 4 runs, not judged because a run failed (stretch) |

## Runs of overload

| Corner | end_state | recovery_us | excursion_mv | burst_fc | after_excursion_mv | end_rate_mv_per_ms | Result |
|---|---|---|---|---|---|---|---|
| tt_burst | 0 |  | 1146.8 | 2502.5 | 1037.2 | -4.3744 | the run ends in a wrong state: an input sits 1579 mV from the output common mode (at most 50 mV); inputs at 2.482 and 2.475 V, outputs at 0.4292 and 1.375 V, input pair at 2488 mV source to drain |
| ss_cold_burst | 0 |  | 882.7 | 2319.6 | 789.73 | -2.9331 | the run ends in a wrong state: an input sits 1397 mV from the output common mode (at most 50 mV); inputs at 2.119 and 2.11 V, outputs at 0.2899 and 1.155 V, input pair at 2377 mV source to drain |
| ss_hot_burst | 0 |  | 976.66 | 2155.6 | 829.26 | -3.2021 | the run ends in a wrong state: an input sits 1486 mV from the output common mode (at most 50 mV); inputs at 2.16 and 2.154 V, outputs at 0.5037 and 0.8443 V, input pair at 2116 mV source to drain |
| ff_hot_burst | 0 |  | 1382 | 2248.7 | 1231.2 | -2.8611 | the run ends in a wrong state: an input sits 1824 mV from the output common mode (at most 50 mV); inputs at 2.829 and 2.826 V, outputs at 0.7032 and 1.308 V, input pair at 2591 mV source to drain |
