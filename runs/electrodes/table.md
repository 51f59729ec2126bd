Made by `make records-electrodes` from what each of its runs printed in `build/records/electrodes`. The call was

    signoff sim signoff/records/electrodes.toml electrodes --corner tt,ss_cold,ff_hot --at mismatch=0,1,2,5,10 -j 2 --out build/records/electrodes

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| electrodes_cmrr | electrodes.cmrr_c0_db | at least 50 | 51.516 | ss_cold mismatch=10 | 51.516 | 153.45 | dB | printed by 15 of 15 runs, not judged because a run failed (stretch) |
| electrodes_cicm | electrodes.cicm_eff_pf | no limit | 138.38 | tt mismatch=0 | 37.6 | 138.44 | pF | printed by 15 of 15 runs, not judged because a run failed (stretch) |

## Runs of electrodes

| Corner | mismatch | cmrr_c0_db | cicm_eff_pf | release | dc0_pct | input_offset_mv | prediction_db | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 153.45 | 138.38 | 0.00078342 | 0 | 3.3485 |  | completed |
| tt | 1 | 82.825 | 138.39 | 0.00078342 | 1 | 3.3489 | 82.822 | completed |
| tt | 2 | 76.802 | 138.38 | 0.00078342 | 2 | 3.3489 | 76.801 | completed |
| tt | 5 | 68.845 | 138.43 | 0.00078342 | 5 | 3.3488 | 68.845 | completed |
| tt | 10 | 62.826 | 138.44 | 0.00078342 | 10 | 3.558 | 62.825 | completed |
| ss_cold | 0 | 87.417 | 37.7 | 0.0013852 | 0 |  |  | ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 1 | 71.515 | 37.702 | 0.0013852 | 1 |  | 71.527 | ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 2 | 65.529 | 37.699 |  | 2 |  | 65.506 | ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.00582e-06, timestep = 1.25e-18: trouble with node "xdut.xamp.xref.na", tran simulation(s) aborted; see build/records/electrodes/spec/electrodes/ss_cold_mismatch_2.0/run.log |
| ss_cold | 5 | 57.572 | 37.706 | 0.0013852 | 5 |  | 57.549 | ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 10 | 51.516 | 37.6 | 0.0013852 | 10 |  | 51.504 | ngspice fell back to a transient operating point, so the state is not the circuit's |
| ff_hot | 0 | 152.6 | 125.5 | 0.00044742 | 0 | 3.3333 |  | completed |
| ff_hot | 1 | 81.976 | 125.5 | 0.00044742 | 1 | 3.3391 | 81.973 | completed |
| ff_hot | 2 | 75.954 | 125.51 | 0.00044742 | 2 | 3.3327 | 75.953 | completed |
| ff_hot | 5 | 67.995 | 125.52 | 0.00044742 | 5 | 3.3392 | 67.995 | completed |
| ff_hot | 10 | 61.976 | 125.54 | 0.00044742 | 10 | 3.3318 | 61.976 | completed |

The mismatch is SN's static capacitance above SP's 1 pF in percent. prediction_db is C_icm(1+T_icm)/dC0 with cicm_eff_pf of the same run. With equal electrodes (mismatch 0) it is infinite and is not printed.
