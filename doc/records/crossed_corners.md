# Short benches at the crossed corners

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/crossed.toml sparam_high sparam_low idle_high idle_low range_settle loop_gain kick_high kick_low --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_devices,fast_passives_slow_devices --samples 0 --out build/crossed`

Exit status: 0. Rows not met or not measured: 2.

```
sparam_high slow_cold_high_supply: s21_60g_db=32.975, mu_min=1.0423, s11_band_max_db=-13.506, s21_flatness_db=2.0858
sparam_high fast_hot_low_supply: s21_60g_db=34.416, mu_min=1.0489, s11_band_max_db=-13.113, s21_flatness_db=1.9062
sparam_high slow_passives_fast_devices: s21_60g_db=39.594, mu_min=1.0414, s11_band_max_db=-12.819, s21_flatness_db=1.3392
sparam_high fast_passives_slow_devices: s21_60g_db=28.335, mu_min=1.0489, s11_band_max_db=-12.864, s21_flatness_db=1.3446
sparam_low slow_cold_high_supply: s21_60g_db=27.752, mu_min=1.0427, s11_band_max_db=-17.08, s21_flatness_db=1.9417
sparam_low fast_hot_low_supply: s21_60g_db=27.24, mu_min=1.0489, s11_band_max_db=-11.558, s21_flatness_db=2.3468
sparam_low slow_passives_fast_devices: s21_60g_db=34.214, mu_min=1.0418, s11_band_max_db=-10.459, s21_flatness_db=1.5955
sparam_low fast_passives_slow_devices: s21_60g_db=21.688, mu_min=1.0489, s11_band_max_db=-17.698, s21_flatness_db=1.0539
loop_gain slow_cold_high_supply: phase_margin_deg=76.089..87.224, gain_margin_db=28.994..33.535, dc_loop_gain_db=81.605..86.204
loop_gain fast_hot_low_supply: phase_margin_deg=65.386..76.516, gain_margin_db=30.341..33.428, dc_loop_gain_db=83.075..87.445
loop_gain slow_passives_fast_devices: phase_margin_deg=63.852..72.991, gain_margin_db=25.75..29.427, dc_loop_gain_db=87.43..92.174
loop_gain fast_passives_slow_devices: phase_margin_deg=80.636..88.825, gain_margin_db=33.151..37.413, dc_loop_gain_db=70.274..76.149
range_settle slow_cold_high_supply: settle_ns=5.1175..6.4175, short_to_long_ratio=0.50328..0.50564
range_settle fast_hot_low_supply: settle_ns=4.1266..8.1119, short_to_long_ratio=0.5017..0.50272
range_settle slow_passives_fast_devices: settle_ns=3.7115..11.719, short_to_long_ratio=0.50091..0.50262
range_settle fast_passives_slow_devices: settle_ns=4.5925..6.8475, short_to_long_ratio=0.5038..0.50513
idle_high slow_cold_high_supply: supply_a=-0.023821, supply_v=2.625, driver_a=0.0048022, output_a=0.016844, power_mw=62.529, driver_ma=4.8022, output_ma=16.844, driver_to_target=1.0005, output_to_target=1.0026
idle_high fast_hot_low_supply: supply_a=-0.024062, supply_v=2.375, driver_a=0.0048316, output_a=0.017007, power_mw=57.148, driver_ma=4.8316, output_ma=17.007, driver_to_target=1.0066, output_to_target=1.0123
idle_high slow_passives_fast_devices: supply_a=-0.024263, supply_v=2.625, driver_a=0.0048617, output_a=0.01728, power_mw=63.69, driver_ma=4.8617, output_ma=17.28, driver_to_target=1.0129, output_to_target=1.0286
idle_high fast_passives_slow_devices: supply_a=-0.023848, supply_v=2.375, driver_a=0.0047868, output_a=0.016727, power_mw=56.639, driver_ma=4.7868, output_ma=16.727, driver_to_target=0.99724, output_to_target=0.99566
idle_low slow_cold_high_supply: driver_long=0.0048022, output_long=0.016844, supply_a=-0.013085, supply_v=2.625, driver_a=0.0024169, output_a=0.0085171, power_mw=34.348, driver_ma=2.4169, output_ma=8.5171, driver_to_target=1.007, output_to_target=1.0139, driver_short_to_long=0.50328, output_short_to_long=0.50564
idle_low fast_hot_low_supply: driver_long=0.0048316, output_long=0.017007, supply_a=-0.013188, supply_v=2.375, driver_a=0.002424, output_a=0.0085499, power_mw=31.322, driver_ma=2.424, output_ma=8.5499, driver_to_target=1.01, output_to_target=1.0178, driver_short_to_long=0.5017, output_short_to_long=0.50272
idle_low slow_passives_fast_devices: driver_long=0.0048617, output_long=0.01728, supply_a=-0.013246, supply_v=2.625, driver_a=0.0024353, output_a=0.0086851, power_mw=34.77, driver_ma=2.4353, output_ma=8.6851, driver_to_target=1.0147, output_to_target=1.0339, driver_short_to_long=0.50091, output_short_to_long=0.50262
idle_low fast_passives_slow_devices: driver_long=0.0047868, output_long=0.016727, supply_a=-0.013129, supply_v=2.375, driver_a=0.0024116, output_a=0.0084493, power_mw=31.182, driver_ma=2.4116, output_ma=8.4493, driver_to_target=1.0048, output_to_target=1.0059, driver_short_to_long=0.5038, output_short_to_long=0.50513
kick_high slow_cold_high_supply: ring_q=9.385, ring_ghz=60.4
kick_high fast_hot_low_supply: ring_q=8.28, ring_ghz=65.91
kick_high slow_passives_fast_devices: ring_q=10.6, ring_ghz=60.36
kick_high fast_passives_slow_devices: ring_q=8.019, ring_ghz=65.91
kick_low slow_cold_high_supply: ring_q=9.003, ring_ghz=60.32
kick_low fast_hot_low_supply: ring_q=8.765, ring_ghz=65.96
kick_low slow_passives_fast_devices: ring_q=9.942, ring_ghz=60.38
kick_low fast_passives_slow_devices: ring_q=9.032, ring_ghz=22.42
row s21_60g_high, met on the schematic: 28.3347 dB (at least 12) at fast_passives_slow_devices; 4 values from 28.335 to 39.594
row mu_high, met on the schematic: 1.0414 (at least 1) at slow_passives_fast_devices; 4 values from 1.0414 to 1.0489
row mu_low, met on the schematic: 1.0418 (at least 1) at slow_passives_fast_devices; 4 values from 1.0418 to 1.0489
row mirror_loop_stability, met on the schematic: 63.852 degrees (at least 45) at slow_passives_fast_devices; 8 values from 63.852 to 88.825
row range_settling, met on the schematic: 11.7191 ns (at most 100) at slow_passives_fast_devices; 14 values from 3.7115 to 11.719
row s11_band_high, met on the schematic: -12.8187 dB (at most -10) at slow_passives_fast_devices; 4 values from -13.506 to -12.819
row s11_band_low, met on the schematic: -10.4589 dB (at most -10) at slow_passives_fast_devices; 4 values from -17.698 to -10.459
row s21_flatness_high, missed on the schematic: 2.0858 dB (at most 1) at slow_cold_high_supply; 4 values from 1.3392 to 2.0858, 4 outside
row s21_flatness_low, missed on the schematic: 2.3468 dB (at most 1) at fast_hot_low_supply; 4 values from 1.0539 to 2.3468, 4 outside
row short_to_long_ratio, met on the schematic: 0.505637 (at least 0.45, at most 0.55) at slow_cold_high_supply; 8 values from 0.50091 to 0.50564
row driver_current_high, met on the schematic: 1.01286 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 0.99724 to 1.0129
row output_current_high, met on the schematic: 1.02856 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 0.99566 to 1.0286
row driver_current_low, met on the schematic: 1.0147 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.0048 to 1.0147
row output_current_low, met on the schematic: 1.03394 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.0059 to 1.0339
row kick_ring_q_high, met on the schematic: 10.6 (at most 20) at slow_passives_fast_devices; 4 values from 8.019 to 10.6
row kick_ring_q_low, met on the schematic: 9.942 (at most 20) at slow_passives_fast_devices; 4 values from 8.765 to 9.942
row mirror_loop_gain_margin, met on the schematic: 25.75 dB (at least 10) at slow_passives_fast_devices; 8 values from 25.75 to 37.413
```
