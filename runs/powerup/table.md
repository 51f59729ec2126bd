Made by `make records-powerup` from what each of its runs printed in `build/records/powerup`. The call was

    signoff sim signoff/records/powerup.toml powerup powerup_signals --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/records/powerup

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| powerup_release | powerup.release_ms | no limit | 0.77382 | tt | 0.44441 | 0.85834 | ms | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| powerup_settle10 | powerup.settle10_ms | no limit | 0.051845 | tt | 0.050998 | 0.053081 | ms | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| powerup_settle1 | powerup.settle1_ms | no limit | 0.78567 | tt | 0.4541 | 5.8682 | ms | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| powerup_end | powerup.end_mv | no limit | 0.019244 | tt | 0.019244 | 0.89111 | mV | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| capture_offset | powerup_signals.offset_mv | no limit | -172.83 | ss_cold | -172.83 | 201.75 | mV | printed by 3 of 4 runs, not judged because a run failed (stretch) |
| capture_amplitude | powerup_signals.amplitude_mv | no limit | 182.42 | ss_cold | 181.89 | 222.28 | mV | printed by 3 of 4 runs, not judged because a run failed (stretch) |

## Runs of powerup

| Corner | release_ms | settle10_ms | settle1_ms | end_mv | release | Result |
|---|---|---|---|---|---|---|
| tt | 0.77382 | 0.051845 | 0.78567 | 0.019244 | 0.00078096 | completed |
| ss_cold |  |  |  |  | 0.0013822 | an input is still 1.061 mV from its final dc at the end of the run, outside 1 mV |
| ss_hot | 0.85834 | 0.053081 | 5.8682 | 0.89111 | 0.00086683 | completed |
| ff_hot | 0.44441 | 0.050998 | 0.4541 | 0.44346 | 0.00044584 | completed |

## Runs of powerup_signals

| Corner | offset_mv | amplitude_mv | release | Result |
|---|---|---|---|---|
| tt |  |  |  | ngspice: doAnalyses: TRAN:  Timestep too small; time = 5.23378e-06, timestep = 1.25e-18: trouble with node "xdut.xamp.pdb", tran simulation(s) aborted; see build/records/powerup/spec/powerup_signals/tt/run.log |
| ss_cold | -172.83 | 182.42 | 0.0013822 | completed |
| ss_hot | 60.639 | 181.89 | 0.00086683 | completed |
| ff_hot | 201.75 | 222.28 | 0.00044585 | completed |
