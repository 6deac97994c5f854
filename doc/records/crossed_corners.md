# Short benches at the crossed corners

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit dc2101a.

Command: `signoff sim sweeps/crossed.toml sparam_high sparam_low idle_high idle_low range_settle loop_gain kick_high kick_low --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_devices,fast_passives_slow_devices --samples 0 -j 1 --out build/crossed`

Result: passed. Exit status: 0. Rows not met or not measured: 2.

```
sparam_high slow_cold_high_supply: s21_60g_db=32.949, mu_min=1.0423, s11_band_max_db=-13.507, s21_flatness_db=2.0819
sparam_high fast_hot_low_supply: s21_60g_db=34.386, mu_min=1.0489, s11_band_max_db=-13.115, s21_flatness_db=1.8976
sparam_high slow_passives_fast_devices: s21_60g_db=39.566, mu_min=1.0414, s11_band_max_db=-12.819, s21_flatness_db=1.3331
sparam_high fast_passives_slow_devices: s21_60g_db=28.305, mu_min=1.0489, s11_band_max_db=-12.865, s21_flatness_db=1.3412
sparam_low slow_cold_high_supply: s21_60g_db=27.715, mu_min=1.0427, s11_band_max_db=-17.081, s21_flatness_db=1.9357
sparam_low fast_hot_low_supply: s21_60g_db=27.192, mu_min=1.0489, s11_band_max_db=-11.559, s21_flatness_db=2.3422
sparam_low slow_passives_fast_devices: s21_60g_db=34.157, mu_min=1.0418, s11_band_max_db=-10.459, s21_flatness_db=1.5916
sparam_low fast_passives_slow_devices: s21_60g_db=21.654, mu_min=1.0489, s11_band_max_db=-17.7, s21_flatness_db=1.0475
loop_gain slow_cold_high_supply: phase_margin_deg=76.078..87.194, gain_margin_db=28.997..33.544, dc_loop_gain_db=81.608..86.202
loop_gain fast_hot_low_supply: phase_margin_deg=65.367..76.417, gain_margin_db=30.346..33.448, dc_loop_gain_db=83.079..87.451
loop_gain slow_passives_fast_devices: phase_margin_deg=63.844..72.88, gain_margin_db=25.754..29.442, dc_loop_gain_db=87.439..92.179
loop_gain fast_passives_slow_devices: phase_margin_deg=80.629..88.824, gain_margin_db=33.155..37.429, dc_loop_gain_db=70.279..76.145
range_settle slow_cold_high_supply: settle_ns=5.0982..8.5982, short_to_long_ratio=0.50328..0.50445
range_settle fast_hot_low_supply: settle_ns=4.8135..8.606, short_to_long_ratio=0.5017..0.50209
range_settle slow_passives_fast_devices: settle_ns=4.4759..11.748, short_to_long_ratio=0.50091..0.50092
range_settle fast_passives_slow_devices: settle_ns=4.6053..6.8436, short_to_long_ratio=0.5038..0.50456
idle_high slow_cold_high_supply: supply_a=-0.025639, supply_v=2.625, driver_a=0.0048022, output_a=0.016823, vcc_v=2.6199, cbp_v=2.0351, cbn_v=2.0351, ce_cp=1.1236, ce_bp=0.9001, ce_cn=1.1236, ce_bn=0.9001, power_mw=67.302, driver_ma=4.8022, output_ma=16.823, driver_to_target=1.0005, output_to_target=1.0014, out_cb_base_ratio=0.77678, out_ce_vcb_v=0.22353
idle_high fast_hot_low_supply: supply_a=-0.025967, supply_v=2.375, driver_a=0.0048316, output_a=0.016958, vcc_v=2.3698, cbp_v=1.8438, cbn_v=1.8438, ce_cp=1.0417, ce_bp=0.79067, ce_cn=1.0417, ce_bn=0.79067, power_mw=61.672, driver_ma=4.8316, output_ma=16.958, driver_to_target=1.0066, output_to_target=1.0094, out_cb_base_ratio=0.77803, out_ce_vcb_v=0.25101
idle_high slow_passives_fast_devices: supply_a=-0.026036, supply_v=2.625, driver_a=0.0048617, output_a=0.017189, vcc_v=2.6198, cbp_v=2.0539, cbn_v=2.0539, ce_cp=1.1676, ce_bp=0.8784, ce_cn=1.1676, ce_bn=0.8784, power_mw=68.344, driver_ma=4.8617, output_ma=17.189, driver_to_target=1.0129, output_to_target=1.0231, out_cb_base_ratio=0.78401, out_ce_vcb_v=0.28924
idle_high fast_passives_slow_devices: supply_a=-0.025755, supply_v=2.375, driver_a=0.0047868, output_a=0.016719, vcc_v=2.3698, cbp_v=1.8199, cbn_v=1.8199, ce_cp=0.98918, ce_bp=0.81655, ce_cn=0.98918, ce_bn=0.81655, power_mw=61.168, driver_ma=4.7868, output_ma=16.72, driver_to_target=0.99724, output_to_target=0.99521, out_cb_base_ratio=0.76796, out_ce_vcb_v=0.17263
idle_low slow_cold_high_supply: driver_long=0.0048022, output_long=0.016823, cbp_long=2.0351, cbn_long=2.0351, supply_a=-0.013117, supply_v=2.625, driver_a=0.0024169, output_a=0.0084865, vcc_v=2.6224, cbp_v=2.037, cbn_v=2.037, ce_cp=1.1535, ce_bp=0.87407, ce_cn=1.1535, ce_bn=0.87407, power_mw=34.431, driver_ma=2.4169, output_ma=8.4865, driver_to_target=1.007, output_to_target=1.0103, driver_short_to_long=0.50328, output_short_to_long=0.50445, out_cb_base_ratio=0.77677, out_ce_vcb_v=0.27943, out_cb_base_step_mv=1.918
idle_low fast_hot_low_supply: driver_long=0.0048316, output_long=0.016958, cbp_long=1.8438, cbn_long=1.8438, supply_a=-0.01322, supply_v=2.375, driver_a=0.002424, output_a=0.0085144, vcc_v=2.3724, cbp_v=1.8455, cbn_v=1.8455, ce_cp=1.0718, ce_bp=0.7626, ce_cn=1.0718, ce_bn=0.7626, power_mw=31.399, driver_ma=2.424, output_ma=8.5144, driver_to_target=1.01, output_to_target=1.0136, driver_short_to_long=0.5017, output_short_to_long=0.50209, out_cb_base_ratio=0.77791, out_ce_vcb_v=0.30922, out_cb_base_step_mv=1.712
idle_low slow_passives_fast_devices: driver_long=0.0048617, output_long=0.017189, cbp_long=2.0539, cbn_long=2.0539, supply_a=-0.013234, supply_v=2.625, driver_a=0.0024353, output_a=0.0086101, vcc_v=2.6224, cbp_v=2.0444, cbn_v=2.0444, ce_cp=1.1796, ce_bp=0.85733, ce_cn=1.1796, ce_bn=0.85733, power_mw=34.738, driver_ma=2.4353, output_ma=8.61, driver_to_target=1.0147, output_to_target=1.025, driver_short_to_long=0.50091, output_short_to_long=0.50092, out_cb_base_ratio=0.77962, out_ce_vcb_v=0.32228, out_cb_base_step_mv=-9.497
idle_low fast_passives_slow_devices: driver_long=0.0047868, output_long=0.016719, cbp_long=1.8199, cbn_long=1.8199, supply_a=-0.013183, supply_v=2.375, driver_a=0.0024116, output_a=0.0084359, vcc_v=2.3724, cbp_v=1.8322, cbn_v=1.8322, ce_cp=1.0356, ce_bp=0.78404, ce_cn=1.0356, ce_bn=0.78404, power_mw=31.31, driver_ma=2.4116, output_ma=8.4359, driver_to_target=1.0048, output_to_target=1.0043, driver_short_to_long=0.5038, output_short_to_long=0.50456, out_cb_base_ratio=0.77232, out_ce_vcb_v=0.25158, out_cb_base_step_mv=12.281
kick_high slow_cold_high_supply: ring_q=9.018, ring_ghz=60.31
kick_high fast_hot_low_supply: ring_q=8.199, ring_ghz=66.28
kick_high slow_passives_fast_devices: ring_q=9.853, ring_ghz=60.36
kick_high fast_passives_slow_devices: ring_q=8.021, ring_ghz=65.91
kick_low slow_cold_high_supply: ring_q=9.043, ring_ghz=60.34
kick_low fast_hot_low_supply: ring_q=8.084, ring_ghz=65.88
kick_low slow_passives_fast_devices: ring_q=9.731, ring_ghz=60.38
kick_low fast_passives_slow_devices: ring_q=7.933, ring_ghz=65.9
row s21_60g_high, met on the schematic: 28.3046 dB (at least 12) at fast_passives_slow_devices; 4 values from 28.305 to 39.566
row mu_high, met on the schematic: 1.0414 (at least 1) at slow_passives_fast_devices; 4 values from 1.0414 to 1.0489
row mu_low, met on the schematic: 1.0418 (at least 1) at slow_passives_fast_devices; 4 values from 1.0418 to 1.0489
row mirror_loop_stability, met on the schematic: 63.844 degrees (at least 45) at slow_passives_fast_devices; 8 values from 63.844 to 88.824
row range_settling, met on the schematic: 11.748 ns (at most 100) at slow_passives_fast_devices; 16 values from 4.4759 to 11.748
row s11_band_high, met on the schematic: -12.8195 dB (at most -10) at slow_passives_fast_devices; 4 values from -13.507 to -12.819
row s11_band_low, met on the schematic: -10.4594 dB (at most -10) at slow_passives_fast_devices; 4 values from -17.7 to -10.459
row s21_flatness_high, missed on the schematic: 2.0819 dB (at most 1) at slow_cold_high_supply; 4 values from 1.3331 to 2.0819, 4 outside
row s21_flatness_low, missed on the schematic: 2.3422 dB (at most 1) at fast_hot_low_supply; 4 values from 1.0475 to 2.3422, 4 outside
row short_to_long_ratio, met on the schematic: 0.504558 (at least 0.45, at most 0.55) at fast_passives_slow_devices; 8 values from 0.50091 to 0.50456
row driver_current_high, met on the schematic: 1.01286 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 0.99724 to 1.0129
row output_current_high, met on the schematic: 1.02313 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 0.99521 to 1.0231
row driver_current_low, met on the schematic: 1.0147 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.0048 to 1.0147
row output_current_low, met on the schematic: 1.02501 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.0043 to 1.025
row kick_ring_q_high, met on the schematic: 9.853 (at most 20) at slow_passives_fast_devices; 4 values from 8.021 to 9.853
row kick_ring_q_low, met on the schematic: 9.731 (at most 20) at slow_passives_fast_devices; 4 values from 7.933 to 9.731
row mirror_loop_gain_margin, met on the schematic: 25.754 dB (at least 10) at slow_passives_fast_devices; 8 values from 25.754 to 37.429
```
