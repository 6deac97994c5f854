# Mismatch rows on the schematic netlist at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml sparam_high idle_high idle_low imbalance --corner tt --samples 10 --schematic --out build/mismatch_schematic`

Exit status: 0. Rows not met or not measured: 2.

```
sparam_high tt: s21_60g_db=28.06, mu_min=1.0489, s11_band_max_db=-3.6578, s21_flatness_db=3.9736
sparam_high tt mismatch: s21_60g_db=26.32..29.168(sigma 0.818), mu_min=1.0489, s11_band_max_db=-3.859..-3.2229(sigma 0.223), s21_flatness_db=3.8118..4.0551(sigma 0.072)
idle_high tt mismatch: supply_a=-0.024152..-0.021312(sigma 0.000925), supply_v=2.5, driver_a=0.0041517..0.0048972(sigma 0.000238), output_a=0.015031..0.017218(sigma 0.000702), power_mw=53.281..60.38(sigma 2.31), driver_ma=4.1517..4.8972(sigma 0.238), output_ma=15.031..17.218(sigma 0.702), driver_to_target=0.86493..1.0203(sigma 0.0497), output_to_target=0.8947..1.0249(sigma 0.0418)
idle_low tt mismatch: driver_long=0.0041517..0.0048972(sigma 0.000238), output_long=0.015031..0.017218(sigma 0.000702), supply_a=-0.013312..-0.012375(sigma 0.000334), supply_v=2.5, driver_a=0.002222..0.0025109(sigma 9.8e-05), output_a=0.0079595..0.0086865(sigma 0.000252), power_mw=30.937..33.279(sigma 0.836), driver_ma=2.222..2.5109(sigma 0.098), output_ma=7.9595..8.6865(sigma 0.252), driver_to_target=0.92584..1.0462(sigma 0.0408), output_to_target=0.94756..1.0341(sigma 0.03), driver_short_to_long=0.47908..0.53521(sigma 0.0161), output_short_to_long=0.48234..0.53969(sigma 0.0168)
idle_high tt: supply_a=-0.023688, supply_v=2.5, driver_a=0.0047906, output_a=0.01676, power_mw=59.22, driver_ma=4.7906, output_ma=16.76, driver_to_target=0.99804, output_to_target=0.99762
idle_low tt: driver_long=0.0047906, output_long=0.01676, supply_a=-0.012953, supply_v=2.5, driver_a=0.0024048, output_a=0.0084252, power_mw=32.382, driver_ma=2.4048, output_ma=8.4252, driver_to_target=1.002, output_to_target=1.003, driver_short_to_long=0.50198, output_short_to_long=0.5027
imbalance tt: driver_amplitude_db=5.9869e-06, driver_phase_deg=0.00021751, output_amplitude_db=1.7827e-07, output_phase_deg=4.5195e-06
imbalance tt mismatch: driver_amplitude_db=0.20879..1.4136(sigma 0.453), driver_phase_deg=0.098494..2.8914(sigma 1.01), output_amplitude_db=0.048654..0.42681(sigma 0.131), output_phase_deg=0.14154..2.8917(sigma 0.981)
row s21_60g_high, met on the schematic: 28.0601 dB (at least 12) at tt
row mu_high, met on the schematic: 1.0489 (at least 1) at tt
row s21_60g_high_mismatch, met on the schematic: 26.3202 dB (at least 12) at tt sample 9; 10 values from 26.32 to 29.168
row supply_power_high_mismatch, met on the schematic: 60.3796 mW (at most 70) at tt sample 2; 10 values from 53.281 to 60.38
row supply_power_low_mismatch, met on the schematic: 33.2794 mW (at most 37) at tt sample 6; 10 values from 30.937 to 33.279
row s11_band_high, missed on the schematic: -3.6578 dB (at most -10) at tt
row s21_flatness_high, missed on the schematic: 3.9736 dB (at most 1) at tt
row driver_current_high, met on the schematic: 0.998039 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 0.997616 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.00199 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.003 (at least 0.95, at most 1.05) at tt
row driver_amplitude_imbalance, met on the schematic: 5.98691e-06 dB (at most 2) at tt
row driver_phase_imbalance, met on the schematic: 0.000217513 degrees (at most 30) at tt
row output_amplitude_imbalance, met on the schematic: 1.78266e-07 dB (at most 2) at tt
row output_phase_imbalance, met on the schematic: 4.51947e-06 degrees (at most 20) at tt
row driver_amplitude_imbalance_mismatch, met on the schematic: 1.41363 dB (at most 2) at tt sample 3; 10 values from 0.20879 to 1.4136
row driver_phase_imbalance_mismatch, met on the schematic: 2.89139 degrees (at most 30) at tt sample 3; 10 values from 0.098494 to 2.8914
row output_amplitude_imbalance_mismatch, met on the schematic: 0.426815 dB (at most 2) at tt sample 2; 10 values from 0.048654 to 0.42681
row output_phase_imbalance_mismatch, met on the schematic: 2.89172 degrees (at most 20) at tt sample 2; 10 values from 0.14154 to 2.8917
```
