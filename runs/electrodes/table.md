Made by `make records-electrodes` from what each of its runs printed in `build/records/electrodes`. The call was

    signoff sim signoff/records/electrodes.toml electrodes --corner tt,ss_cold,ff_hot --at mismatch=0,1,2,5,10 -j 2 --out build/records/electrodes

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| electrodes_cmrr | electrodes.cmrr_c0_db | at least 50 | 65.759 | ff_hot mismatch=10.0 | 65.759 | 161.34 | dB | met on the schematic (stretch) |
| electrodes_cicm | electrodes.cicm_eff_pf | no limit | 275.99 | tt mismatch=0.0 | 194.02 | 355.46 | pF | measured on the schematic (stretch) |

## Runs of electrodes

| Corner | mismatch | cmrr_c0_db | cicm_eff_pf | release | dc0_pct | input_offset_mv | prediction_db | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 159.45 | 275.99 | 0.00078096 | 0 | 3.4815 |  | completed |
| tt | 1 | 88.82 | 275.99 | 0.00078096 | 1 | 3.4815 | 88.818 | completed |
| tt | 2 | 82.799 | 276 | 0.00078096 | 2 | 3.4817 | 82.797 | completed |
| tt | 5 | 74.84 | 276.01 | 0.00078096 | 5 | 3.4817 | 74.839 | completed |
| tt | 10 | 68.819 | 276.03 | 0.00078096 | 10 | 3.4823 | 68.819 | completed |
| ss_cold | 0 | 161.34 | 355.42 | 0.0013822 | 0 | 3.3462 |  | completed |
| ss_cold | 1 | 91.018 | 355.43 | 0.0013822 | 1 | 3.3462 | 91.015 | completed |
| ss_cold | 2 | 84.996 | 355.43 | 0.0013822 | 2 | 3.3462 | 84.994 | completed |
| ss_cold | 5 | 77.036 | 355.44 | 0.0013822 | 5 | 3.3456 | 77.036 | completed |
| ss_cold | 10 | 71.016 | 355.46 | 0.0013822 | 10 | 3.3462 | 71.016 | completed |
| ff_hot | 0 | 156.2 | 194.02 | 0.00044584 | 0 | 3.3029 |  | completed |
| ff_hot | 1 | 85.76 | 194.02 | 0.00044584 | 1 | 3.3028 | 85.757 | completed |
| ff_hot | 2 | 79.738 | 194.03 | 0.00044584 | 2 | 3.3028 | 79.737 | completed |
| ff_hot | 5 | 71.779 | 194.04 | 0.00044584 | 5 | 3.3028 | 71.779 | completed |
| ff_hot | 10 | 65.759 | 194.07 | 0.00044584 | 10 | 3.3028 | 65.759 | completed |

The mismatch is SN's static capacitance above SP's 1 pF in percent. prediction_db is C_icm(1+T_icm)/dC0 with cicm_eff_pf of the same run. With equal electrodes (mismatch 0) it is infinite and is not printed.
