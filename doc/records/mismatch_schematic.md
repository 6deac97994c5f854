# Mismatch rows on the schematic netlist at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml sparam_high idle_high idle_low imbalance --corner tt --samples 10 --schematic --out build/mismatch_schematic`

Exit status: 1. Rows not met or not measured: 3.

```
sparam_high tt: s21_60g_db=28.502, mu_min=1.0489, s11_band_max_db=-6.1279, s21_flatness_db=3.2754
sparam_high tt mismatch: s21_60g_db=27.823..29.282(sigma 0.559), mu_min=1.0489, s11_band_max_db=-6.8047..-5.3939(sigma 0.47), s21_flatness_db=3.1136..3.3446(sigma 0.0786)
idle_high tt mismatch: supply_a=-0.025702..-0.022243(sigma 0.00107), supply_v=2.5, driver_a=0.0043913..0.0052412(sigma 0.000246), output_a=0.015659..0.018257(sigma 0.000839), power_mw=55.608..64.255(sigma 2.67), driver_ma=4.3913..5.2412(sigma 0.246), output_ma=15.659..18.257(sigma 0.839), driver_to_target=0.91486..1.0919(sigma 0.0513), output_to_target=0.93209..1.0868(sigma 0.0499)
idle_low tt mismatch: driver_long=0.0043913..0.0052412(sigma 0.000246), output_long=0.015659..0.018257(sigma 0.000839), supply_a=-0.013703..-0.012676(sigma 0.000389), supply_v=2.5, driver_a=0.0022867..0.0025643(sigma 9.96e-05), output_a=0.0082078..0.0090463(sigma 0.000306), power_mw=31.69..34.257(sigma 0.971), driver_ma=2.2867..2.5643(sigma 0.0996), output_ma=8.2078..9.0463(sigma 0.306), driver_to_target=0.95278..1.0684(sigma 0.0415), output_to_target=0.97712..1.0769(sigma 0.0364), driver_short_to_long=0.48925..0.52274(sigma 0.0113), output_short_to_long=0.48966..0.52466(sigma 0.0111)
idle_high tt: supply_a=-0.023904, supply_v=2.5, driver_a=0.00479, output_a=0.016916, power_mw=59.76, driver_ma=4.79, output_ma=16.916, driver_to_target=0.99792, output_to_target=1.0069
idle_low tt: driver_long=0.00479, output_long=0.016916, supply_a=-0.013117, supply_v=2.5, driver_a=0.0024046, output_a=0.0085311, power_mw=32.793, driver_ma=2.4045, output_ma=8.5311, driver_to_target=1.0019, output_to_target=1.0156, driver_short_to_long=0.50199, output_short_to_long=0.50433
imbalance tt: driver_amplitude_db=3.438e-06, driver_phase_deg=0.00012231, output_amplitude_db=3.8853e-06, output_phase_deg=1.5042e-05
imbalance tt mismatch: driver_amplitude_db=0.23413..3.1346(sigma 0.988), driver_phase_deg=0.40332..8.2784(sigma 2.92), output_amplitude_db=0.10953..0.86086(sigma 0.26), output_phase_deg=0.22307..7.8408(sigma 2.63)
row s21_60g_high, met on the schematic: 28.5015 dB (at least 12) at tt
row mu_high, met on the schematic: 1.0489 (at least 1) at tt
row s21_60g_high_mismatch, met on the schematic: 27.8227 dB (at least 12) at tt sample 5; 10 values from 27.823 to 29.282
row supply_power_high_mismatch, met on the schematic: 64.2546 mW (at most 70) at tt sample 7; 10 values from 55.608 to 64.255
row supply_power_low_mismatch, met on the schematic: 34.2571 mW (at most 37) at tt sample 2; 10 values from 31.69 to 34.257
row s11_band_high, missed on the schematic: -6.1279 dB (at most -10) at tt
row s21_flatness_high, missed on the schematic: 3.2754 dB (at most 1) at tt
row driver_current_high, met on the schematic: 0.997921 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 1.0069 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.0019 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.01561 (at least 0.95, at most 1.05) at tt
row driver_amplitude_imbalance, met on the schematic: 3.43799e-06 dB (at most 2) at tt
row driver_phase_imbalance, met on the schematic: 0.000122313 degrees (at most 30) at tt
row output_amplitude_imbalance, met on the schematic: 3.88526e-06 dB (at most 2) at tt
row output_phase_imbalance, met on the schematic: 1.50424e-05 degrees (at most 20) at tt
row driver_amplitude_imbalance_mismatch, missed on the schematic: 3.13461 dB (at most 2) at tt sample 2; 10 values from 0.23413 to 3.1346, 3 outside
row driver_phase_imbalance_mismatch, met on the schematic: 8.2784 degrees (at most 30) at tt sample 2; 10 values from 0.40332 to 8.2784
row output_amplitude_imbalance_mismatch, met on the schematic: 0.860864 dB (at most 2) at tt sample 2; 10 values from 0.10953 to 0.86086
row output_phase_imbalance_mismatch, met on the schematic: 7.84077 degrees (at most 20) at tt sample 2; 10 values from 0.22307 to 7.8408
```
