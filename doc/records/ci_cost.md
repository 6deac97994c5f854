# Rows and simulation cost of two CI runs

Written by sweeps/ci_cost.py (make ci-cost) from the sign-off folders of two whole CI runs; rerun the make target to renew it.

Before: commit 4637377. After: commit b89f29d.

## Verdicts

| Configuration | Before | After |
|---|---|---|
| aubade_chirp | OPEN | OPEN |
| cb_bypass | PASS | PASS |
| cb_bypass_damped | PASS | PASS |
| driver_core | PASS | PASS |
| driver_stage | PASS | PASS |
| output_core | PASS | PASS |
| output_stage | PASS | PASS |

## Simulation cost of aubade_chirp

Analysis CPU seconds, transient timepoints and Newton iterations as ngspice's rusage gives them, summed over every run of a bench at a corner (samples and swept parameters included); simulated time from each transient's raw file.

| Bench | Corner | Runs | Simulated ns | Timepoints | Iterations | CPU s before | CPU s after |
|---|---|---|---|---|---|---|---|
| compression_high | fast_cold | 1 / 1 | 128 / 74.5 | 265431 / 149166 | 1215365 / 666715 | 383.9 | 232.2 |
| compression_high | slow_cold | 1 / 1 | 128 / 59.5 | 256056 / 119032 | 934269 / 435014 | 279 | 129.4 |
| compression_high | slow_hot | 1 / 1 | 128 / 74.5 | 256056 / 149038 | 774033 / 478656 | 312.4 | 194.6 |
| compression_high | tt | 1 / 1 | 128 / 74.5 | 256056 / 149038 | 891570 / 519654 | 267 | 155.5 |
| compression_low | fast_cold | 1 / 1 | 118 / 59.5 | 238725 / 119032 | 992595 / 474774 | 288 | 126.6 |
| compression_low | slow_cold | 1 / 1 | 118 / 74.5 | 236050 / 149038 | 750179 / 488215 | 231.9 | 141.4 |
| compression_low | slow_hot | 1 / 1 | 118 / 74.5 | 236050 / 149038 | 703590 / 467441 | 288.6 | 169.2 |
| compression_low | tt | 1 / 1 | 118 / 74.5 | 236050 / 149038 | 765806 / 492056 | 216.9 | 147.8 |
| idle_high | fast_cold | 1 / 1 | 0 / 0 | 1010 / 1010 | 2018 / 2018 | 0.76 | 0.6825 |
| idle_high | slow_cold | 1 / 1 | 0 / 0 | 1010 / 1010 | 2041 / 2041 | 0.7396 | 0.7763 |
| idle_high | slow_hot | 1 / 1 | 0 / 0 | 1010 / 1010 | 2020 / 2020 | 0.9365 | 0.9239 |
| idle_high | tt | 11 / 11 | 0 / 0 | 11110 / 11110 | 22530 / 22530 | 8.153 | 7.839 |
| idle_low | fast_cold | 1 / 1 | 0 / 0 | 2095 / 2095 | 5665 / 5665 | 2.482 | 1.598 |
| idle_low | slow_cold | 1 / 1 | 0 / 0 | 2087 / 2087 | 5540 / 5540 | 1.82 | 1.67 |
| idle_low | slow_hot | 1 / 1 | 0 / 0 | 2081 / 2081 | 5100 / 5100 | 2.042 | 1.974 |
| idle_low | tt | 11 / 11 | 0 / 0 | 22867 / 22867 | 60407 / 60407 | 20.06 | 18.29 |
| imbalance | fast_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.1765 | 0.1597 |
| imbalance | slow_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.1375 | 0.127 |
| imbalance | slow_hot | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.1905 | 0.1811 |
| imbalance | tt | 11 / 11 | 0 / 0 | 0 / 0 | 0 / 0 | 1.756 | 1.634 |
| kick_high | fast_cold | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 109064 / 109064 | 32.74 | 29.92 |
| kick_high | slow_cold | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 105635 / 105635 | 37.87 | 31.42 |
| kick_high | slow_hot | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 104671 / 104671 | 46.42 | 39.91 |
| kick_high | tt | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 105926 / 105926 | 34.76 | 30.19 |
| kick_low | fast_cold | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 108925 / 108925 | 33.21 | 28.75 |
| kick_low | slow_cold | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 107274 / 107274 | 31.82 | 27.47 |
| kick_low | slow_hot | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 106361 / 106361 | 50.73 | 43.76 |
| kick_low | tt | 1 / 1 | 12.75 / 12.75 | 51116 / 51116 | 107551 / 107551 | 35.39 | 28.97 |
| loop_gain | fast_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 1.017 | 0.9186 |
| loop_gain | slow_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.9598 | 0.6779 |
| loop_gain | slow_hot | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 1.198 | 1.092 |
| loop_gain | tt | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 1.211 | 0.7466 |
| model_agreement | fast_cold | 1 / 1 | 360 / 252 | 867220 / 650451 | 3425945 / 2469961 | 801.4 | 579.1 |
| model_agreement | slow_cold | 1 / 1 | 360 / 252 | 864302 / 648296 | 2987647 / 2168644 | 746.4 | 539.9 |
| model_agreement | slow_hot | 1 / 1 | 360 / 252 | 864302 / 648296 | 2588823 / 1886804 | 700.1 | 490.7 |
| model_agreement | tt | 1 / 1 | 360 / 252 | 864302 / 648296 | 2826021 / 2047963 | 651.4 | 443.7 |
| output_band | fast_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.1449 | 0.1405 |
| output_band | slow_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.2736 | 0.1554 |
| output_band | slow_hot | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.164 | 0.1689 |
| output_band | tt | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.1046 | 0.111 |
| range_settle | fast_cold | 1 / 1 | 420 / 420 | 4366 / 4366 | 13231 / 13231 | 4.901 | 4.582 |
| range_settle | slow_cold | 1 / 1 | 420 / 420 | 4342 / 4342 | 12463 / 12463 | 4.26 | 4.593 |
| range_settle | slow_hot | 1 / 1 | 420 / 420 | 4320 / 4320 | 12018 / 12018 | 4.915 | 4.477 |
| range_settle | tt | 1 / 1 | 420 / 420 | 4343 / 4343 | 12702 / 12702 | 4.306 | 3.528 |
| saturation | fast_cold | 1 / 1 | 17 / 17 | 39523 / 39523 | 219931 / 219931 | 67.54 | 69.4 |
| saturation | slow_cold | 1 / 1 | 17 / 17 | 36469 / 36469 | 193304 / 193304 | 56.84 | 57.67 |
| saturation | slow_hot | 1 / 1 | 17 / 17 | 34014 / 34014 | 136328 / 136328 | 58.17 | 52.77 |
| saturation | tt | 1 / 1 | 17 / 17 | 38685 / 38685 | 171633 / 171633 | 54.89 | 52.7 |
| saturation_low | fast_cold | 1 / 1 | 17 / 17 | 40090 / 40090 | 223371 / 223371 | 58.17 | 60.42 |
| saturation_low | slow_cold | 1 / 1 | 17 / 17 | 34014 / 34014 | 184688 / 184688 | 60.83 | 46.71 |
| saturation_low | slow_hot | 1 / 1 | 17 / 17 | 34014 / 34014 | 130828 / 130828 | 54 | 45.53 |
| saturation_low | tt | 1 / 1 | 17 / 17 | 34014 / 34014 | 162142 / 162142 | 53.67 | 48.5 |
| saturation_vswr | fast_cold | 12 / 12 | 204 / 204 | 490642 / 490642 | 2719457 / 2719457 | 839.9 | 777.3 |
| saturation_vswr | slow_cold | 3 / 3 | 51 / 51 | 112368 / 112368 | 583172 / 583172 | 157.7 | 158.6 |
| saturation_vswr | slow_hot | 3 / 3 | 51 / 51 | 102043 / 102043 | 419004 / 419004 | 159.3 | 156.6 |
| saturation_vswr | tt | 3 / 3 | 51 / 51 | 119187 / 119187 | 534067 / 534067 | 150.2 | 150.2 |
| sparam_high | fast_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 1.146 | 1.099 |
| sparam_high | slow_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.2085 | 0.2379 |
| sparam_high | slow_hot | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.4408 | 0.4447 |
| sparam_high | tt | 11 / 11 | 0 / 0 | 0 / 0 | 0 / 0 | 2.52 | 2.443 |
| sparam_low | fast_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.2756 | 0.2525 |
| sparam_low | slow_cold | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.203 | 0.1838 |
| sparam_low | slow_hot | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.2731 | 0.2872 |
| sparam_low | tt | 1 / 1 | 0 / 0 | 0 / 0 | 0 / 0 | 0.249 | 0.2066 |
| all | | | | | | 7309 | 5349 |

Pairs are before / after.

## Rows of aubade_chirp

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| driver_amplitude_imbalance | fast_cold | 0.104883 | 0.104883 | dB | 0 | yes |
| driver_amplitude_imbalance | slow_cold | 0.0538762 | 0.0538762 | dB | 0 | yes |
| driver_amplitude_imbalance | slow_hot | 0.040019 | 0.040019 | dB | 0 | yes |
| driver_amplitude_imbalance | tt | 0.0642907 | 0.0642907 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 1 | 1.08953 | 1.08953 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 10 | 0.442435 | 0.442435 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 2 | 0.0832509 | 0.0832509 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 3 | 0.591322 | 0.591322 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 4 | 0.516212 | 0.516212 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 5 | 0.661975 | 0.661975 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 6 | 0.801486 | 0.801486 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 7 | 0.749015 | 0.749015 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 8 | 0.265513 | 0.265513 | dB | 0 | yes |
| driver_amplitude_imbalance_mismatch | tt sample 9 | 0.589713 | 0.589713 | dB | 0 | yes |
| driver_compression_high | slow_hot | 0.1693 | 0.1693 | dB | 0 | yes |
| driver_compression_low | slow_hot | 0.1931 | 0.1931 | dB | 0 | yes |
| driver_current_high | fast_cold | 1.0139 | 1.0139 |  | 0 | no tolerance given |
| driver_current_high | slow_cold | 0.999765 | 0.999765 |  | 0 | no tolerance given |
| driver_current_high | slow_hot | 0.997209 | 0.997209 |  | 0 | no tolerance given |
| driver_current_high | tt | 1.00324 | 1.00324 |  | 0 | no tolerance given |
| driver_current_low | fast_cold | 1.01511 | 1.01511 |  | 0 | no tolerance given |
| driver_current_low | slow_cold | 1.00572 | 1.00572 |  | 0 | no tolerance given |
| driver_current_low | slow_hot | 1.00442 | 1.00442 |  | 0 | no tolerance given |
| driver_current_low | tt | 1.0085 | 1.0085 |  | 0 | no tolerance given |
| driver_phase_imbalance | fast_cold | 0.304734 | 0.304734 | degrees | 0 | yes |
| driver_phase_imbalance | slow_cold | 0.102758 | 0.102758 | degrees | 0 | yes |
| driver_phase_imbalance | slow_hot | 0.0704809 | 0.0704809 | degrees | 0 | yes |
| driver_phase_imbalance | tt | 0.159288 | 0.159288 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 1 | 3.24902 | 3.24902 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 10 | 1.44593 | 1.44593 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 2 | 0.475104 | 0.475104 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 3 | 1.87328 | 1.87328 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 4 | 0.342964 | 0.342964 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 5 | 2.26296 | 2.26296 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 6 | 2.33498 | 2.33498 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 7 | 1.38406 | 1.38406 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 8 | 0.151055 | 0.151055 | degrees | 0 | yes |
| driver_phase_imbalance_mismatch | tt sample 9 | 2.36758 | 2.36758 | degrees | 0 | yes |
| function | fast_cold | 37.7459 | 37.7459 | dB | 0 | yes |
| function | slow_cold | 32.5491 | 32.5491 | dB | 0 | yes |
| function | slow_hot | 28.0612 | 28.0612 | dB | 0 | yes |
| function | tt | 34.5427 | 34.5427 | dB | 0 | yes |
| function_typical | tt | 34.5427 | 34.5427 | dB | 0 | yes |
| kick_ring_q_high | fast_cold | 8.398 | 8.398 |  | 0 | no tolerance given |
| kick_ring_q_high | slow_cold | 9.004 | 9.004 |  | 0 | no tolerance given |
| kick_ring_q_high | slow_hot | 8.857 | 8.857 |  | 0 | no tolerance given |
| kick_ring_q_high | tt | 8.825 | 8.825 |  | 0 | no tolerance given |
| kick_ring_q_low | fast_cold | 8.261 | 8.261 |  | 0 | no tolerance given |
| kick_ring_q_low | slow_cold | 9.031 | 9.031 |  | 0 | no tolerance given |
| kick_ring_q_low | slow_hot | 8.867 | 8.867 |  | 0 | no tolerance given |
| kick_ring_q_low | tt | 8.576 | 8.576 |  | 0 | no tolerance given |
| mirror_loop_gain_margin | fast_cold | 31.353 | 31.353 | dB | 0 | yes |
| mirror_loop_gain_margin | fast_cold | 27.836 | 27.836 | dB | 0 | yes |
| mirror_loop_gain_margin | slow_cold | 33.567 | 33.567 | dB | 0 | yes |
| mirror_loop_gain_margin | slow_cold | 29.041 | 29.041 | dB | 0 | yes |
| mirror_loop_gain_margin | slow_hot | 36.439 | 36.439 | dB | 0 | yes |
| mirror_loop_gain_margin | slow_hot | 31.563 | 31.563 | dB | 0 | yes |
| mirror_loop_gain_margin | tt | 33.313 | 33.313 | dB | 0 | yes |
| mirror_loop_gain_margin | tt | 29.227 | 29.227 | dB | 0 | yes |
| mirror_loop_stability | fast_cold | 67.73 | 67.73 | degrees | 0 | yes |
| mirror_loop_stability | fast_cold | 59.981 | 59.981 | degrees | 0 | yes |
| mirror_loop_stability | slow_cold | 86.856 | 86.856 | degrees | 0 | yes |
| mirror_loop_stability | slow_cold | 75.716 | 75.716 | degrees | 0 | yes |
| mirror_loop_stability | slow_hot | 91.57 | 91.57 | degrees | 0 | yes |
| mirror_loop_stability | slow_hot | 85.979 | 85.979 | degrees | 0 | yes |
| mirror_loop_stability | tt | 82.981 | 82.981 | degrees | 0 | yes |
| mirror_loop_stability | tt | 71.301 | 71.301 | degrees | 0 | yes |
| model_op1db_agreement | fast_cold | 0.0548 | 0.0536 | dB | -0.0012 | yes |
| model_op1db_agreement | slow_cold | 0.1079 | 0.1099 | dB | 0.002 | yes |
| model_op1db_agreement | slow_hot | 0.0327 | 0.0358 | dB | 0.0031 | yes |
| model_op1db_agreement | tt | 0.1103 | 0.1128 | dB | 0.0025 | yes |
| mu_high | fast_cold | 1.0489 | 1.0489 |  | 0 | no tolerance given |
| mu_high | slow_cold | 1.0423 | 1.0423 |  | 0 | no tolerance given |
| mu_high | slow_hot | 1.0432 | 1.0432 |  | 0 | no tolerance given |
| mu_high | tt | 1.0489 | 1.0489 |  | 0 | no tolerance given |
| mu_low | fast_cold | 1.0489 | 1.0489 |  | 0 | no tolerance given |
| mu_low | slow_cold | 1.0427 | 1.0427 |  | 0 | no tolerance given |
| mu_low | slow_hot | 1.0437 | 1.0437 |  | 0 | no tolerance given |
| mu_low | tt | 1.0489 | 1.0489 |  | 0 | no tolerance given |
| op1db_60g_high | fast_cold | 9.4501 | 9.4502 | dBm | 0.0001 | yes |
| op1db_60g_high | slow_cold | 7.7063 | 7.7062 | dBm | -0.0001 | yes |
| op1db_60g_high | slow_hot | 5.9619 | 5.9619 | dBm | 0 | yes |
| op1db_60g_high | tt | 7.8464 | 7.8464 | dBm | 0 | yes |
| op1db_60g_low | fast_cold | 7.718 | 7.7173 | dBm | -0.0007 | yes |
| op1db_60g_low | slow_cold | 2.7048 | 2.7048 | dBm | 0 | yes |
| op1db_60g_low | slow_hot | 0.6169 | 0.6169 | dBm | 0 | yes |
| op1db_60g_low | tt | 3.6746 | 3.6745 | dBm | -0.0001 | yes |
| output_amplitude_imbalance | fast_cold | 0.0802564 | 0.0802564 | dB | 0 | yes |
| output_amplitude_imbalance | slow_cold | 0.0344753 | 0.0344753 | dB | 0 | yes |
| output_amplitude_imbalance | slow_hot | 0.0238448 | 0.0238448 | dB | 0 | yes |
| output_amplitude_imbalance | tt | 0.0465636 | 0.0465636 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 1 | 0.946044 | 0.946044 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 10 | 0.3926 | 0.3926 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 2 | 0.126387 | 0.126387 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 3 | 0.543486 | 0.543486 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 4 | 0.326924 | 0.326924 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 5 | 0.618766 | 0.618766 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 6 | 0.655777 | 0.655777 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 7 | 0.605276 | 0.605276 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 8 | 0.268792 | 0.268792 | dB | 0 | yes |
| output_amplitude_imbalance_mismatch | tt sample 9 | 0.523083 | 0.523083 | dB | 0 | yes |
| output_cb_sag | fast_cold | 54.0368 | 54.0368 | mV | 0 | yes |
| output_cb_sag | slow_cold | 36.9937 | 36.9937 | mV | 0 | yes |
| output_cb_sag | slow_hot | 25.3634 | 25.3634 | mV | 0 | yes |
| output_cb_sag | tt | 50.1515 | 50.1515 | mV | 0 | yes |
| output_cb_sag_vswr | fast_cold phase=0 | 63.6601 | 63.6601 | mV | 0 | yes |
| output_cb_sag_vswr | fast_cold phase=180 | 36.1634 | 36.1634 | mV | 0 | yes |
| output_cb_sag_vswr | fast_cold phase=270 | 38.6974 | 38.6974 | mV | 0 | yes |
| output_cb_sag_vswr | fast_cold phase=90 | 74.4372 | 74.4372 | mV | 0 | yes |
| output_cb_sag_vswr_57ghz | fast_cold freq=57000000000.0 phase=0 | 69.8153 | 69.8153 | mV | 0 | yes |
| output_cb_sag_vswr_57ghz | fast_cold freq=57000000000.0 phase=180 | 23.0549 | 23.0549 | mV | 0 | yes |
| output_cb_sag_vswr_57ghz | fast_cold freq=57000000000.0 phase=270 | 38.4041 | 38.4041 | mV | 0 | yes |
| output_cb_sag_vswr_57ghz | fast_cold freq=57000000000.0 phase=90 | 85.8252 | 85.8252 | mV | 0 | yes |
| output_cb_sag_vswr_64ghz | fast_cold freq=64000000000.0 phase=0 | 50.4313 | 50.4313 | mV | 0 | yes |
| output_cb_sag_vswr_64ghz | fast_cold freq=64000000000.0 phase=180 | 41.718 | 41.718 | mV | 0 | yes |
| output_cb_sag_vswr_64ghz | fast_cold freq=64000000000.0 phase=270 | 35.5901 | 35.5901 | mV | 0 | yes |
| output_cb_sag_vswr_64ghz | fast_cold freq=64000000000.0 phase=90 | 65.1283 | 65.1283 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | fast_cold freq=57000000000.0 phase=90 | 85.8252 | 85.8252 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | fast_cold freq=64000000000.0 phase=90 | 65.1283 | 65.1283 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | slow_cold freq=57000000000.0 phase=90 | 73.5642 | 73.5642 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | slow_cold freq=64000000000.0 phase=90 | 35.011 | 35.011 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | slow_hot freq=57000000000.0 phase=90 | 76.3715 | 76.3715 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | slow_hot freq=64000000000.0 phase=90 | 26.3984 | 26.3984 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | tt freq=57000000000.0 phase=90 | 100.645 | 100.645 | mV | 0 | yes |
| output_cb_sag_vswr_edges_every_corner | tt freq=64000000000.0 phase=90 | 59.3527 | 59.3527 | mV | 0 | yes |
| output_cb_sag_vswr_every_corner | fast_cold phase=90 | 74.4372 | 74.4372 | mV | 0 | yes |
| output_cb_sag_vswr_every_corner | slow_cold phase=90 | 53.3019 | 53.3019 | mV | 0 | yes |
| output_cb_sag_vswr_every_corner | slow_hot phase=90 | 55.1367 | 55.1367 | mV | 0 | yes |
| output_cb_sag_vswr_every_corner | tt phase=90 | 81.7411 | 81.7411 | mV | 0 | yes |
| output_cb_vcb_saturated | fast_cold | 3.1162 | 3.1162 | V | 0 | yes |
| output_cb_vcb_saturated | slow_cold | 2.494 | 2.494 | V | 0 | yes |
| output_cb_vcb_saturated | slow_hot | 2.1004 | 2.1004 | V | 0 | yes |
| output_cb_vcb_saturated | tt | 2.6709 | 2.6709 | V | 0 | yes |
| output_cb_vcb_saturated_low | fast_cold | 3.1606 | 3.1606 | V | 0 | yes |
| output_cb_vcb_saturated_low | slow_cold | 2.0875 | 2.0875 | V | 0 | yes |
| output_cb_vcb_saturated_low | slow_hot | 1.6592 | 1.6592 | V | 0 | yes |
| output_cb_vcb_saturated_low | tt | 2.3983 | 2.3983 | V | 0 | yes |
| output_cb_vcb_vswr | fast_cold phase=0 | 3.2747 | 3.2747 | V | 0 | yes |
| output_cb_vcb_vswr | fast_cold phase=180 | 2.9049 | 2.9049 | V | 0 | yes |
| output_cb_vcb_vswr | fast_cold phase=270 | 2.9206 | 2.9206 | V | 0 | yes |
| output_cb_vcb_vswr | fast_cold phase=90 | 3.4035 | 3.4035 | V | 0 | yes |
| output_cb_vcb_vswr_57ghz | fast_cold freq=57000000000.0 phase=0 | 3.1897 | 3.1897 | V | 0 | yes |
| output_cb_vcb_vswr_57ghz | fast_cold freq=57000000000.0 phase=180 | 2.7932 | 2.7932 | V | 0 | yes |
| output_cb_vcb_vswr_57ghz | fast_cold freq=57000000000.0 phase=270 | 2.8251 | 2.8251 | V | 0 | yes |
| output_cb_vcb_vswr_57ghz | fast_cold freq=57000000000.0 phase=90 | 3.3233 | 3.3233 | V | 0 | yes |
| output_cb_vcb_vswr_64ghz | fast_cold freq=64000000000.0 phase=0 | 3.4517 | 3.4517 | V | 0 | yes |
| output_cb_vcb_vswr_64ghz | fast_cold freq=64000000000.0 phase=180 | 3.0451 | 3.0451 | V | 0 | yes |
| output_cb_vcb_vswr_64ghz | fast_cold freq=64000000000.0 phase=270 | 3.0796 | 3.0796 | V | 0 | yes |
| output_cb_vcb_vswr_64ghz | fast_cold freq=64000000000.0 phase=90 | 3.5414 | 3.5414 | V | 0 | yes |
| output_current_high | fast_cold | 1.02216 | 1.02216 |  | 0 | no tolerance given |
| output_current_high | slow_cold | 1.00032 | 1.00032 |  | 0 | no tolerance given |
| output_current_high | slow_hot | 0.997946 | 0.997946 |  | 0 | no tolerance given |
| output_current_high | tt | 1.005 | 1.005 |  | 0 | no tolerance given |
| output_current_low | fast_cold | 1.02396 | 1.02396 |  | 0 | no tolerance given |
| output_current_low | slow_cold | 1.00768 | 1.00768 |  | 0 | no tolerance given |
| output_current_low | slow_hot | 1.00624 | 1.00624 |  | 0 | no tolerance given |
| output_current_low | tt | 1.01177 | 1.01177 |  | 0 | no tolerance given |
| output_model_center | fast_cold | 63.5095 | 63.5095 | GHz | 0 | no tolerance given |
| output_model_center | slow_cold | 58.8522 | 58.8522 | GHz | 0 | no tolerance given |
| output_model_center | slow_hot | 58.275 | 58.275 | GHz | 0 | no tolerance given |
| output_model_center | tt | 60.9141 | 60.9141 | GHz | 0 | no tolerance given |
| output_phase_imbalance | fast_cold | 0.0216927 | 0.0216927 | degrees | 0 | yes |
| output_phase_imbalance | slow_cold | 0.183129 | 0.183129 | degrees | 0 | yes |
| output_phase_imbalance | slow_hot | 0.183777 | 0.183777 | degrees | 0 | yes |
| output_phase_imbalance | tt | 0.135656 | 0.135656 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 1 | 2.49899 | 2.49899 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 10 | 1.07516 | 1.07516 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 2 | 0.293119 | 0.293119 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 3 | 1.45677 | 1.45677 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 4 | 0.790347 | 0.790347 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 5 | 1.63387 | 1.63387 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 6 | 1.68496 | 1.68496 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 7 | 1.55664 | 1.55664 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 8 | 0.616946 | 0.616946 | degrees | 0 | yes |
| output_phase_imbalance_mismatch | tt sample 9 | 1.5035 | 1.5035 | degrees | 0 | yes |
| range_settling | fast_cold | 9.60353 | 9.60353 | ns | 0 | no tolerance given |
| range_settling | fast_cold | 3.88325 | 3.88325 | ns | 0 | no tolerance given |
| range_settling | fast_cold | 11.4035 | 11.4035 | ns | 0 | no tolerance given |
| range_settling | fast_cold | 5.42084 | 5.42084 | ns | 0 | no tolerance given |
| range_settling | slow_cold | 4.53172 | 4.53172 | ns | 0 | no tolerance given |
| range_settling | slow_cold | 5.90411 | 5.90411 | ns | 0 | no tolerance given |
| range_settling | slow_cold | 8.33172 | 8.33172 | ns | 0 | no tolerance given |
| range_settling | slow_cold | 6.80411 | 6.80411 | ns | 0 | no tolerance given |
| range_settling | slow_hot | 6.09795 | 6.09795 | ns | 0 | no tolerance given |
| range_settling | slow_hot | 9.07345 | 9.07345 | ns | 0 | no tolerance given |
| range_settling | slow_hot | 7.49795 | 7.49795 | ns | 0 | no tolerance given |
| range_settling | tt | 5.80047 | 5.80047 | ns | 0 | no tolerance given |
| range_settling | tt | 5.18279 | 5.18279 | ns | 0 | no tolerance given |
| range_settling | tt | 8.50047 | 8.50047 | ns | 0 | no tolerance given |
| range_settling | tt | 6.08279 | 6.08279 | ns | 0 | no tolerance given |
| s11_band_high | fast_cold | -12.2864 | -12.2864 | dB | 0 | yes |
| s11_band_high | slow_cold | -13.2865 | -13.2865 | dB | 0 | yes |
| s11_band_high | slow_hot | -13.612 | -13.612 | dB | 0 | yes |
| s11_band_high | tt | -12.9393 | -12.9393 | dB | 0 | yes |
| s11_band_low | fast_cold | -11.0555 | -11.0555 | dB | 0 | yes |
| s11_band_low | slow_cold | -16.8662 | -16.8662 | dB | 0 | yes |
| s11_band_low | slow_hot | -19.0676 | -19.0676 | dB | 0 | yes |
| s11_band_low | tt | -14.6933 | -14.6933 | dB | 0 | yes |
| s21_60g_high | fast_cold | 37.5945 | 37.5945 | dB | 0 | yes |
| s21_60g_high | slow_cold | 32.6779 | 32.6779 | dB | 0 | yes |
| s21_60g_high | slow_hot | 28.2033 | 28.2033 | dB | 0 | yes |
| s21_60g_high | tt | 34.5455 | 34.5455 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 1 | 34.5325 | 34.5325 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 10 | 33.9992 | 33.9992 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 2 | 34.2519 | 34.2519 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 3 | 34.2513 | 34.2513 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 4 | 34.5587 | 34.5587 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 5 | 34.3225 | 34.3225 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 6 | 34.0255 | 34.0255 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 7 | 33.9771 | 33.9771 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 8 | 34.0962 | 34.0962 | dB | 0 | yes |
| s21_60g_high_mismatch | tt sample 9 | 33.8889 | 33.8889 | dB | 0 | yes |
| s21_flatness_high | tt | 1.1397 | 1.1397 | dB | 0 | yes |
| s21_flatness_low | tt | 1.0148 | 1.0148 | dB | 0 | yes |
| short_to_long_ratio | fast_cold | 0.5006 | 0.5006 |  | 0 | no tolerance given |
| short_to_long_ratio | fast_cold | 0.500876 | 0.500876 |  | 0 | no tolerance given |
| short_to_long_ratio | slow_cold | 0.502981 | 0.502981 |  | 0 | no tolerance given |
| short_to_long_ratio | slow_cold | 0.503677 | 0.503677 |  | 0 | no tolerance given |
| short_to_long_ratio | slow_hot | 0.503617 | 0.503617 |  | 0 | no tolerance given |
| short_to_long_ratio | slow_hot | 0.504153 | 0.504153 |  | 0 | no tolerance given |
| short_to_long_ratio | tt | 0.502621 | 0.502621 |  | 0 | no tolerance given |
| short_to_long_ratio | tt | 0.503366 | 0.503366 |  | 0 | no tolerance given |
| supply_power_high | tt | 65.8566 | 65.8566 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 1 | 68.7336 | 68.7336 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 10 | 61.9973 | 61.9973 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 2 | 62.7184 | 62.7184 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 3 | 62.0105 | 62.0105 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 4 | 62.8249 | 62.8249 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 5 | 64.4059 | 64.4059 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 6 | 62.9506 | 62.9506 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 7 | 61.9943 | 61.9943 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 8 | 62.3183 | 62.3183 | mW | 0 | yes |
| supply_power_high_mismatch | tt sample 9 | 64.2676 | 64.2676 | mW | 0 | yes |
| supply_power_low | tt | 35.5903 | 35.5902 | mW | -1.22e-05 | yes |
| supply_power_low_mismatch | tt sample 1 | 36.222 | 36.222 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 10 | 31.8593 | 31.8593 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 2 | 32.5925 | 32.5925 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 3 | 32.2731 | 32.2731 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 4 | 32.1996 | 32.1996 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 5 | 32.6707 | 32.6707 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 6 | 33.0571 | 33.0571 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 7 | 32.4805 | 32.4805 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 8 | 31.9627 | 31.9627 | mW | 0 | yes |
| supply_power_low_mismatch | tt sample 9 | 33.5896 | 33.5896 | mW | 0 | yes |

## Rows of cb_bypass

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| bypass_ac | fast_cold | 1.22569 | 1.22569 |  | 0 | no tolerance given |
| bypass_ac | slow_cold | 1.495 | 1.495 |  | 0 | no tolerance given |
| bypass_ac | slow_hot | 1.49557 | 1.49557 |  | 0 | no tolerance given |
| bypass_ac | tt | 1.3606 | 1.3606 |  | 0 | no tolerance given |

## Rows of cb_bypass_damped

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| bypass_damped_ac | fast_cold | 1.15121 | 1.15121 | pF | 0 | no tolerance given |
| bypass_damped_ac | slow_cold | 1.35573 | 1.35573 | pF | 0 | no tolerance given |
| bypass_damped_ac | slow_hot | 1.36104 | 1.36104 | pF | 0 | no tolerance given |
| bypass_damped_ac | tt | 1.25911 | 1.25911 | pF | 0 | no tolerance given |
| bypass_damping | fast_cold | 3.17886 | 3.17886 | ohm | 0 | no tolerance given |
| bypass_damping | slow_cold | 3.60765 | 3.60765 | ohm | 0 | no tolerance given |
| bypass_damping | slow_hot | 3.53589 | 3.53589 | ohm | 0 | no tolerance given |
| bypass_damping | tt | 3.35724 | 3.35724 | ohm | 0 | no tolerance given |

## Rows of driver_core

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| driver_core_bias | fast_cold | 1.02509 | 1.02509 |  | 0 | no tolerance given |
| driver_core_bias | slow_cold | 0.99495 | 0.99495 |  | 0 | no tolerance given |
| driver_core_bias | slow_hot | 0.99424 | 0.99424 |  | 0 | no tolerance given |
| driver_core_bias | tt | 1.00395 | 1.00395 |  | 0 | no tolerance given |

## Rows of driver_stage

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| driver_bias | fast_cold | 0.719052 | 0.719052 |  | 0 | no tolerance given |
| driver_bias | slow_cold | 0.714362 | 0.714362 |  | 0 | no tolerance given |
| driver_bias | slow_hot | 0.707312 | 0.707312 |  | 0 | no tolerance given |
| driver_bias | tt | 0.716073 | 0.716073 |  | 0 | no tolerance given |

## Rows of output_core

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| output_core_bias | fast_cold | 1.03286 | 1.03286 |  | 0 | no tolerance given |
| output_core_bias | slow_cold | 0.99441 | 0.99441 |  | 0 | no tolerance given |
| output_core_bias | slow_hot | 0.993636 | 0.993636 |  | 0 | no tolerance given |
| output_core_bias | tt | 1.00467 | 1.00467 |  | 0 | no tolerance given |

## Rows of output_stage

| Row | Where | Before | After | Unit | Change | Within |
|---|---|---|---|---|---|---|
| output_bias | fast_cold | 0.780995 | 0.780995 |  | 0 | no tolerance given |
| output_bias | slow_cold | 0.775692 | 0.775692 |  | 0 | no tolerance given |
| output_bias | slow_hot | 0.771586 | 0.771586 |  | 0 | no tolerance given |
| output_bias | tt | 0.778004 | 0.778004 |  | 0 | no tolerance given |

Rows outside their tolerance or missing on one side: 0. Tolerances: 0.02 dB (difference), 0.02 dBm (difference), 0.02 mW (ratio in dB), 2.0 mV (difference), 0.01 V (difference), 0.5 degrees (difference).
