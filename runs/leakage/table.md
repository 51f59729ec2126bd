Made by `make records-leakage` from signoff's values and the runs' own summaries that this folder keeps. The call was

    signoff sim signoff/records/leakage.toml leakage --corner tt,ss_cold,ss_hot,ff_hot --at leak=1e-13,2e-13,5e-13,1e-12,1.5e-12,2e-12,2.5e-12,3e-12,4e-12,5e-12,1e-11,2e-11 --at polarity=1,-1 -j 2 --out build/records/leakage

A row that signoff judged carries its values. A row that it could not judge, because a run failed,
carries the figures that the runs printed, and each failed run gives its reason.

## Rows

| Row | Figure | Limit | Worst | Where | Least | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|---|
| leak_shift | leakage.shift_mv | at most 50 | 1022.5 | ff_hot leak=1e-11 polarity=-1 | 3.2845 | 1022.5 | mV | printed by 71 of 96 runs, not judged because a run failed (stretch) |
| leak_gain | leakage.err_pct | at most 3 | 5.1274 | ff_hot leak=1e-11 polarity=-1 | 0.10002 | 5.1274 | % | printed by 71 of 96 runs, not judged because a run failed (stretch) |

## Runs of leakage

| Corner | leak | polarity | shift_mv | err_pct | sp_mv | sn_mv | vd_mv | powerup_sp_mv | powerup_sn_mv | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1e-13 | 1 | 4.6297 | 0.13262 | 4.6297 | 4.6297 | -0.0022814 | 4.4241 | 4.4456 | completed |
| tt | 1e-13 | -1 | 3.4827 | 0.1327 | 3.4827 | 3.4815 | -2.2908 | 4.3549 | 4.3762 | completed |
| tt | 2e-13 | 1 | 5.777 | 0.13257 | 5.777 | 5.777 | -0.0032843 | 4.5067 | 4.5282 | completed |
| tt | 2e-13 | -1 | 3.4834 | 0.13273 | 3.4834 | 3.481 | -4.5797 | 4.3602 | 4.3813 | completed |
| tt | 5e-13 | 1 | 9.2204 | 0.13252 | 9.2204 | 9.2204 | -0.0035108 | 4.6853 | 4.7068 | completed |
| tt | 5e-13 | -1 | 3.4859 | 0.13292 | 3.4859 | 3.4799 | -11.446 | 4.3727 | 4.3932 | completed |
| tt | 1e-12 | 1 | 14.958 | 0.13279 | 14.958 | 14.958 | -0.0068602 | 5.0354 | 5.057 | completed |
| tt | 1e-12 | -1 | 3.5342 | 0.13365 | 3.5342 | 3.5219 | -23.529 | 4.3706 | 4.39 | completed |
| tt | 1.5e-12 | 1 | 21.888 | 0.13359 | 21.888 | 21.888 | 0.0004839 | 5.3594 | 5.3809 | completed |
| tt | 1.5e-12 | -1 | 3.7685 | 0.13483 | 3.7685 | 3.7498 | -35.998 | 4.336 | 4.3544 | completed |
| tt | 2e-12 | 1 | 28.843 | 0.13477 | 28.843 | 28.843 | 0.0007425 | 5.702 | 5.7235 | completed |
| tt | 2e-12 | -1 | 4.3711 | 0.1365 | 4.3711 | 4.3451 | -49.841 | 4.353 | 4.3703 | completed |
| tt | 2.5e-12 | 1 | 37.839 | 0.13654 | 37.839 | 37.839 | -0.001096 | 6.048 | 6.0695 | completed |
| tt | 2.5e-12 | -1 | 5.1157 | 0.13866 | 5.1157 | 5.0816 | -65.68 | 4.3346 | 4.351 | completed |
| tt | 3e-12 | 1 | 48.254 | 0.13863 | 48.254 | 48.254 | 0.0020371 | 6.3863 | 6.4079 | completed |
| tt | 3e-12 | -1 | 6.2963 | 0.14125 | 6.2963 | 6.2524 | -84.398 | 4.3534 | 4.3687 | completed |
| tt | 4e-12 | 1 | 101.12 | 0.14426 | 101.12 | 101.12 | 2.9351 | 7.0507 | 7.0723 | completed |
| tt | 4e-12 | -1 | 20.732 | 0.14799 | 20.732 | 20.648 | -161.77 | 4.354 | 4.3672 | completed |
| tt | 5e-12 | 1 |  |  |  |  |  |  |  | no operating point: ngspice stopped after a transient operating point and 'timestep too small' |
| tt | 5e-12 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| tt | 1e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| tt | 1e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| tt | 2e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| tt | 2e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 1e-13 | 1 | 4.7049 | 0.10004 | 4.7049 | 4.7049 | -0.031527 | 3.4536 | 3.4819 | completed |
| ss_cold | 1e-13 | -1 | 3.4578 | 0.10011 | 3.4578 | 3.4568 | -2.5191 | 3.4056 | 3.4338 | completed |
| ss_cold | 2e-13 | 1 | 5.952 | 0.10002 | 5.952 | 5.952 | -0.034729 | 3.5 | 3.5283 | completed |
| ss_cold | 2e-13 | -1 | 3.458 | 0.10015 | 3.458 | 3.456 | -5.0094 | 3.4046 | 3.4326 | completed |
| ss_cold | 5e-13 | 1 | 9.6947 | 0.10013 | 9.6947 | 9.6947 | -0.037762 | 3.6442 | 3.6724 | completed |
| ss_cold | 5e-13 | -1 | 3.4599 | 0.10049 | 3.4599 | 3.4549 | -12.47 | 3.4048 | 3.4325 | completed |
| ss_cold | 1e-12 | 1 | 16.995 | 0.10102 | 16.995 | 16.995 | 0.0070574 | 3.8867 | 3.915 | completed |
| ss_cold | 1e-12 | -1 | 3.7499 | 0.10172 | 3.7499 | 3.7395 | -26.171 | 3.4049 | 3.432 | completed |
| ss_cold | 1.5e-12 | 1 | 24.73 | 0.10261 | 24.73 | 24.73 | 0.024774 | 4.1275 | 4.1558 | completed |
| ss_cold | 1.5e-12 | -1 | 4.4271 | 0.10376 | 4.4271 | 4.4107 | -41.386 | 3.4047 | 3.4313 | completed |
| ss_cold | 2e-12 | 1 | 35.524 | 0.10511 | 35.524 | 35.524 | 0.0010974 | 4.3674 | 4.3957 | completed |
| ss_cold | 2e-12 | -1 | 5.6339 | 0.1066 | 5.6339 | 5.6102 | -59.922 | 3.4019 | 3.4279 | completed |
| ss_cold | 2.5e-12 | 1 | 52.803 | 0.10836 | 52.803 | 52.803 | 0.067979 | 4.6051 | 4.6334 | completed |
| ss_cold | 2.5e-12 | -1 | 9.2309 | 0.11025 | 9.2309 | 9.1962 | -87.597 | 3.4018 | 3.4273 | completed |
| ss_cold | 3e-12 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 3e-12 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 4e-12 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 4e-12 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 5e-12 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 5e-12 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 1e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 1e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 2e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_cold | 2e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 1e-13 | 1 | 5.0542 | 0.16793 | 5.0542 | 5.0542 | -0.0073523 | 3.4486 | 3.4478 | completed |
| ss_hot | 1e-13 | -1 | 3.7236 | 0.16799 | 3.7236 | 3.7221 | -2.6605 | 3.3814 | 3.3804 | completed |
| ss_hot | 2e-13 | 1 | 6.3854 | 0.16789 | 6.3854 | 6.3853 | -0.0064369 | 3.4995 | 3.4987 | completed |
| ss_hot | 2e-13 | -1 | 3.7248 | 0.16802 | 3.7248 | 3.7218 | -5.3149 | 3.3849 | 3.3837 | completed |
| ss_hot | 5e-13 | 1 | 10.379 | 0.16786 | 10.379 | 10.379 | -0.007993 | 3.6986 | 3.6978 | completed |
| ss_hot | 5e-13 | -1 | 3.7277 | 0.16819 | 3.7277 | 3.7204 | -13.277 | 3.3848 | 3.383 | completed |
| ss_hot | 1e-12 | 1 | 17.037 | 0.16811 | 17.037 | 17.037 | -0.0041942 | 4.0188 | 4.018 | completed |
| ss_hot | 1e-12 | -1 | 3.8738 | 0.16881 | 3.8738 | 3.8588 | -27.184 | 3.3752 | 3.3724 | completed |
| ss_hot | 1.5e-12 | 1 | 24.898 | 0.16875 | 24.898 | 24.898 | -0.013013 | 4.3335 | 4.3327 | completed |
| ss_hot | 1.5e-12 | -1 | 4.1154 | 0.16983 | 4.1154 | 4.0925 | -41.569 | 3.3885 | 3.3847 | completed |
| ss_hot | 2e-12 | 1 | 33.014 | 0.16975 | 33.014 | 33.014 | -0.029134 | 4.6514 | 4.6505 | completed |
| ss_hot | 2e-12 | -1 | 4.3932 | 0.17129 | 4.3932 | 4.3615 | -57.386 | 3.3902 | 3.3853 | completed |
| ss_hot | 2.5e-12 | 1 | 41.607 | 0.17099 | 41.607 | 41.607 | -0.060654 | 4.9619 | 4.9611 | completed |
| ss_hot | 2.5e-12 | -1 | 5.1157 | 0.17317 | 5.1157 | 5.0743 | -75.079 | 3.3911 | 3.3854 | completed |
| ss_hot | 3e-12 | 1 | 54.521 | 0.17283 | 54.521 | 54.521 | -0.0090423 | 5.282 | 5.2812 | completed |
| ss_hot | 3e-12 | -1 | 6.4299 | 0.17552 | 6.4299 | 6.3768 | -96.293 | 3.3925 | 3.3857 | completed |
| ss_hot | 4e-12 | 1 | 104.52 | 0.17725 | 104.52 | 104.51 | -1.2219 | 5.915 | 5.9142 | completed |
| ss_hot | 4e-12 | -1 | 17.527 | 0.18241 | 17.527 | 17.431 | -172.68 | 3.3956 | 3.3868 | completed |
| ss_hot | 5e-12 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 5e-12 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 1e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 1e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 2e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ss_hot | 2e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ff_hot | 1e-13 | 1 | 4.2804 | 0.19631 | 4.2804 | 4.2804 | 0.0023657 | 4.175 | 4.2065 | completed |
| ff_hot | 1e-13 | -1 | 3.2847 | 0.1964 | 3.2847 | 3.2833 | -1.986 | 4.106 | 4.1371 | completed |
| ff_hot | 2e-13 | 1 | 5.2785 | 0.19624 | 5.2785 | 5.2785 | 0.0031106 | 4.3246 | 4.3561 | completed |
| ff_hot | 2e-13 | -1 | 3.2845 | 0.19642 | 3.2845 | 3.2817 | -3.9758 | 4.1177 | 4.1485 | completed |
| ff_hot | 5e-13 | 1 | 8.2703 | 0.19611 | 8.2703 | 8.2703 | 0.0030701 | 4.506 | 4.5375 | completed |
| ff_hot | 5e-13 | -1 | 3.2875 | 0.19655 | 3.2875 | 3.2805 | -9.9423 | 4.0966 | 4.1263 | completed |
| ff_hot | 1e-12 | 1 | 13.256 | 0.19611 | 13.256 | 13.256 | 0.0022476 | 4.9088 | 4.9403 | completed |
| ff_hot | 1e-12 | -1 | 3.3552 | 0.19701 | 3.3552 | 3.3409 | -20.212 | 4.1011 | 4.1291 | completed |
| ff_hot | 1.5e-12 | 1 | 18.242 | 0.19638 | 18.242 | 18.242 | 0.0021819 | 5.3048 | 5.3363 | completed |
| ff_hot | 1.5e-12 | -1 | 3.4781 | 0.19778 | 3.4781 | 3.4565 | -30.639 | 4.1092 | 4.1355 | completed |
| ff_hot | 2e-12 | 1 | 24.37 | 0.19702 | 24.37 | 24.37 | 0.0044109 | 5.6823 | 5.7138 | completed |
| ff_hot | 2e-12 | -1 | 3.6451 | 0.19884 | 3.6451 | 3.6159 | -41.479 | 4.1003 | 4.1248 | completed |
| ff_hot | 2.5e-12 | 1 | 30.21 | 0.19788 | 30.21 | 30.21 | 0.010921 | 6.1021 | 6.1335 | completed |
| ff_hot | 2.5e-12 | -1 | 4.0431 | 0.20022 | 4.0431 | 4.0057 | -53.212 | 4.11 | 4.1328 | completed |
| ff_hot | 3e-12 | 1 | 36.714 | 0.19904 | 36.714 | 36.714 | 0.026037 | 6.5605 | 6.5921 | completed |
| ff_hot | 3e-12 | -1 | 4.3252 | 0.20195 | 4.3252 | 4.2787 | -66.08 | 4.1168 | 4.1379 | completed |
| ff_hot | 4e-12 | 1 | 53.964 | 0.20239 | 53.964 | 53.964 | 0.0010864 | 7.2824 | 7.314 | completed |
| ff_hot | 4e-12 | -1 | 5.8191 | 0.20622 | 5.8191 | 5.7513 | -96.291 | 4.1114 | 4.129 | completed |
| ff_hot | 5e-12 | 1 | 81.605 | 0.20664 | 81.605 | 81.605 | 0.025744 | 8.0805 | 8.112 | completed |
| ff_hot | 5e-12 | -1 | 10.59 | 0.21181 | 10.59 | 10.489 | -143.86 | 4.151 | 4.1652 | completed |
| ff_hot | 1e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ff_hot | 1e-11 | -1 | 1022.5 | 5.1274 | 1022.5 | 1018 | -2140.6 | 4.1776 | 4.1744 | completed |
| ff_hot | 2e-11 | 1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
| ff_hot | 2e-11 | -1 |  |  |  |  |  |  |  | no operating point: ngspice fell back to a transient operating point, so the state is not the circuit's |
