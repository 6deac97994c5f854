# Imbalance between the halves over 100 mismatch samples at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit b9c5fad.

Command: `signoff sim signoff/aubade_chirp.toml imbalance --corner tt --samples 100 --seed 23 -j 1 --out build/imbalance_100`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
imbalance tt: driver_amplitude_db=0.064291, driver_phase_deg=0.15929, output_amplitude_db=0.046564, output_phase_deg=0.13566
imbalance tt mismatch: driver_amplitude_db=0.0013872..1.1043(sigma 0.261), driver_phase_deg=0.0029521..4.0264(sigma 0.937), output_amplitude_db=0.0055983..1.0507(sigma 0.225), output_phase_deg=0.0076666..2.705(sigma 0.6)
row driver_amplitude_imbalance, met on the schematic: 0.0642907 dB (at most 2) at tt
row driver_phase_imbalance, met on the schematic: 0.159288 degrees (at most 30) at tt
row output_amplitude_imbalance, met on the schematic: 0.0465636 dB (at most 2) at tt
row output_phase_imbalance, met on the schematic: 0.135656 degrees (at most 20) at tt
row driver_amplitude_imbalance_mismatch, met on the schematic: 1.10429 dB (at most 2) at tt sample 230074; 100 values from 0.0013872 to 1.1043
row driver_phase_imbalance_mismatch, met on the schematic: 4.02638 degrees (at most 30) at tt sample 230094; 100 values from 0.0029521 to 4.0264
row output_amplitude_imbalance_mismatch, met on the schematic: 1.05065 dB (at most 2) at tt sample 230074; 100 values from 0.0055983 to 1.0507
row output_phase_imbalance_mismatch, met on the schematic: 2.70505 degrees (at most 20) at tt sample 230074; 100 values from 0.0076666 to 2.705
```

Distribution over the samples, from build/imbalance_100/spec/values.csv (measure/spread.py):

| Row | Samples | Median | 90th percentile | Worst |
|---|---|---|---|---|
| driver_amplitude_imbalance_mismatch | 100 | 0.347 | 0.753 | 1.104 |
| driver_phase_imbalance_mismatch | 100 | 1.092 | 2.398 | 4.026 |
| output_amplitude_imbalance_mismatch | 100 | 0.319 | 0.613 | 1.051 |
| output_phase_imbalance_mismatch | 100 | 0.830 | 1.554 | 2.705 |
