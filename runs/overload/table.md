Made by `make records-overload` from what each of its runs printed in `build/records/overload`. The call was

    signoff sim signoff/records/overload.toml overload --corner tt_burst,ss_cold_burst,ss_hot_burst,ff_hot_burst -j 2 --out build/records/overload

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| end_state | overload.end_state | at least 1 | 0 | tt_burst | 0 | 0 |  | printed by 4 of 4 runs, not judged because a run failed |
| recovery | overload.recovery_us | no limit |  |  |  |  | us | not printed by any run (stretch) |
| burst_excursion | overload.excursion_mv | no limit | 1156.9 | tt_burst | 893.99 | 1380.7 | mV | printed by 4 of 4 runs, not judged because a run failed (stretch) |

## Runs of overload

| Corner | end_state | recovery_us | excursion_mv | burst_fc | after_excursion_mv | end_rate_mv_per_ms | release | Result |
|---|---|---|---|---|---|---|---|---|
| tt_burst | 0 |  | 1156.9 | 2452.3 | 1046.1 | -4.877 | 0.00078096 | the run ends in a wrong state: an input sits 1761 mV from the output common mode (at most 50 mV); inputs at 2.487 and 2.479 V, outputs at 0.3933 and 1.06 V, input pair at 2497 mV source to drain |
| ss_cold_burst | 0 |  | 893.99 | 2360.2 | 807.8 | -3.7168 | 0.0013822 | the run ends in a wrong state: an input sits 1528 mV from the output common mode (at most 50 mV); inputs at 2.129 and 2.117 V, outputs at 0.254 and 0.9473 V, input pair at 2386 mV source to drain |
| ss_hot_burst | 0 |  | 969.61 | 2048.2 | 838.76 | -3.6825 | 0.00086683 | the run ends in a wrong state: an input sits 1593 mV from the output common mode (at most 50 mV); inputs at 2.167 and 2.161 V, outputs at 0.4711 and 0.6759 V, input pair at 2205 mV source to drain |
| ff_hot_burst | 0 |  | 1380.7 | 2172.5 | 1241.2 | -3.4212 | 0.00044584 | the run ends in a wrong state: an input sits 1993 mV from the output common mode (at most 50 mV); inputs at 2.833 and 2.83 V, outputs at 0.6468 and 1.033 V, input pair at 2616 mV source to drain |
