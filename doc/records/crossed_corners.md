# Short benches at the crossed corners

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/crossed.toml sparam_high sparam_low idle_high idle_low range_settle loop_gain kick_high kick_low --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_devices,fast_passives_slow_devices --samples 0 --out build/crossed`

Exit status: 0. Rows not met or not measured: 4.

```
sparam_high slow_cold_high_supply: s21_60g_db=34.05, mu_min=1.0396, s11_band_max_db=-12.493, s21_flatness_db=2.2447
sparam_high fast_hot_low_supply: s21_60g_db=35.768, mu_min=1.0489, s11_band_max_db=-7.68, s21_flatness_db=2.0206
sparam_high slow_passives_fast_devices: s21_60g_db=41.184, mu_min=1.0365, s11_band_max_db=-8.333, s21_flatness_db=1.4195
sparam_high fast_passives_slow_devices: s21_60g_db=29.108, mu_min=1.0489, s11_band_max_db=-12.055, s21_flatness_db=1.2212
sparam_low slow_cold_high_supply: s21_60g_db=28.456, mu_min=1.0408, s11_band_max_db=-10.872, s21_flatness_db=2.0636
sparam_low fast_hot_low_supply: s21_60g_db=27.968, mu_min=1.0489, s11_band_max_db=-5.3634, s21_flatness_db=2.5712
sparam_low slow_passives_fast_devices: s21_60g_db=35.228, mu_min=1.0377, s11_band_max_db=-6.4222, s21_flatness_db=1.6477
sparam_low fast_passives_slow_devices: s21_60g_db=22.158, mu_min=1.0489, s11_band_max_db=-8.4713, s21_flatness_db=0.9548
loop_gain slow_cold_high_supply: phase_margin_deg=76.057..87.204, gain_margin_db=28.995..33.529, dc_loop_gain_db=81.555..86.185
loop_gain fast_hot_low_supply: phase_margin_deg=65.341..76.46, gain_margin_db=30.345..33.433, dc_loop_gain_db=83.04..87.447
loop_gain slow_passives_fast_devices: phase_margin_deg=63.83..72.905, gain_margin_db=25.753..29.424, dc_loop_gain_db=87.43..92.182
loop_gain fast_passives_slow_devices: phase_margin_deg=80.618..88.825, gain_margin_db=33.155..37.423, dc_loop_gain_db=70.237..76.126
range_settle slow_cold_high_supply: settle_ns=5.095..5.7203, short_to_long_ratio=0.50285..0.50327
range_settle fast_hot_low_supply: settle_ns=4.0805..6.7347, short_to_long_ratio=0.50168..0.50236
range_settle slow_passives_fast_devices: settle_ns=3.6428..10.131, short_to_long_ratio=0.50089..0.50161
range_settle fast_passives_slow_devices: settle_ns=4.5942..6.8421, short_to_long_ratio=0.50358..0.50379
idle_high slow_cold_high_supply: supply_a=-0.023664, supply_v=2.625, driver_a=0.0048028, output_a=0.016747, power_mw=62.119, driver_ma=4.8028, output_ma=16.747, driver_to_target=1.0006, output_to_target=0.99684
idle_high fast_hot_low_supply: supply_a=-0.023779, supply_v=2.375, driver_a=0.0048321, output_a=0.016785, power_mw=56.475, driver_ma=4.8321, output_ma=16.785, driver_to_target=1.0067, output_to_target=0.99913
idle_high slow_passives_fast_devices: supply_a=-0.023792, supply_v=2.625, driver_a=0.0048621, output_a=0.016866, power_mw=62.455, driver_ma=4.8621, output_ma=16.866, driver_to_target=1.0129, output_to_target=1.0039
idle_high fast_passives_slow_devices: supply_a=-0.023738, supply_v=2.375, driver_a=0.0047876, output_a=0.016682, power_mw=56.378, driver_ma=4.7876, output_ma=16.682, driver_to_target=0.99741, output_to_target=0.993
idle_low slow_cold_high_supply: driver_long=0.0048028, output_long=0.016747, supply_a=-0.012932, supply_v=2.625, driver_a=0.0024171, output_a=0.0084212, power_mw=33.947, driver_ma=2.4171, output_ma=8.4212, driver_to_target=1.0071, output_to_target=1.0025, driver_short_to_long=0.50327, output_short_to_long=0.50285
idle_low fast_hot_low_supply: driver_long=0.0048321, output_long=0.016785, supply_a=-0.01301, supply_v=2.375, driver_a=0.0024242, output_a=0.0084323, power_mw=30.899, driver_ma=2.4242, output_ma=8.4322, driver_to_target=1.0101, output_to_target=1.0038, driver_short_to_long=0.50168, output_short_to_long=0.50236
idle_low slow_passives_fast_devices: driver_long=0.0048621, output_long=0.016866, supply_a=-0.012965, supply_v=2.625, driver_a=0.0024354, output_a=0.0084603, power_mw=34.033, driver_ma=2.4354, output_ma=8.4603, driver_to_target=1.0148, output_to_target=1.0072, driver_short_to_long=0.50089, output_short_to_long=0.50161
idle_low fast_passives_slow_devices: driver_long=0.0047876, output_long=0.016682, supply_a=-0.013019, supply_v=2.375, driver_a=0.0024119, output_a=0.0084009, power_mw=30.92, driver_ma=2.4119, output_ma=8.4009, driver_to_target=1.005, output_to_target=1.0001, driver_short_to_long=0.50379, output_short_to_long=0.50358
kick_high slow_cold_high_supply: ring_q=9.041, ring_ghz=60.31
kick_high fast_hot_low_supply: ring_q=8.078, ring_ghz=65.88
kick_high slow_passives_fast_devices: ring_q=9.852, ring_ghz=60.27
kick_high fast_passives_slow_devices: ring_q=7.985, ring_ghz=65.92
kick_low slow_cold_high_supply: ring_q=9.12, ring_ghz=60.29
kick_low fast_hot_low_supply: ring_q=8.046, ring_ghz=65.84
kick_low slow_passives_fast_devices: ring_q=9.78, ring_ghz=60.25
kick_low fast_passives_slow_devices: ring_q=7.885, ring_ghz=65.91
row s21_60g_high, met on the schematic: 29.1081 dB (at least 12) at fast_passives_slow_devices; 4 values from 29.108 to 41.184
row mu_high, met on the schematic: 1.0365 (at least 1) at slow_passives_fast_devices; 4 values from 1.0365 to 1.0489
row mu_low, met on the schematic: 1.0377 (at least 1) at slow_passives_fast_devices; 4 values from 1.0377 to 1.0489
row mirror_loop_stability, met on the schematic: 63.83 degrees (at least 45) at slow_passives_fast_devices; 8 values from 63.83 to 88.825
row range_settling, met on the schematic: 10.131 ns (at most 100) at slow_passives_fast_devices; 13 values from 3.6428 to 10.131
row s11_band_high, missed on the schematic: -7.68 dB (at most -10) at fast_hot_low_supply; 4 values from -12.493 to -7.68, 2 outside
row s11_band_low, missed on the schematic: -5.3634 dB (at most -10) at fast_hot_low_supply; 4 values from -10.872 to -5.3634, 3 outside
row s21_flatness_high, missed on the schematic: 2.2447 dB (at most 1) at slow_cold_high_supply; 4 values from 1.2212 to 2.2447, 4 outside
row s21_flatness_low, missed on the schematic: 2.5712 dB (at most 1) at fast_hot_low_supply; 4 values from 0.9548 to 2.5712, 3 outside
row short_to_long_ratio, met on the schematic: 0.503785 (at least 0.45, at most 0.55) at fast_passives_slow_devices; 8 values from 0.50089 to 0.50379
row driver_current_high, met on the schematic: 1.01294 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 0.99741 to 1.0129
row output_current_high, met on the schematic: 0.992996 (at least 0.95, at most 1.05) at fast_passives_slow_devices; 4 values from 0.993 to 1.0039
row driver_current_low, met on the schematic: 1.01475 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.005 to 1.0148
row output_current_low, met on the schematic: 1.00717 (at least 0.95, at most 1.05) at slow_passives_fast_devices; 4 values from 1.0001 to 1.0072
row kick_ring_q_high, met on the schematic: 9.852 (at most 20) at slow_passives_fast_devices; 4 values from 7.985 to 9.852
row kick_ring_q_low, met on the schematic: 9.78 (at most 20) at slow_passives_fast_devices; 4 values from 7.885 to 9.78
row mirror_loop_gain_margin, met on the schematic: 25.753 dB (at least 10) at slow_passives_fast_devices; 8 values from 25.753 to 37.423
```
