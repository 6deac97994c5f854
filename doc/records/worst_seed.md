# Compression at slow_hot on the worst no-drive mismatch sample

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit 00abd16.

Command: `signoff sim sweeps/worst_seed.toml compression_high compression_low --corner slow_hot -j 4 --out build/worst_seed`

Result: failed. Exit status: 1. Rows not met or not measured: 2.

```
compression_high slow_hot: gain_ss_db=28.061, op1db_dbm=5.9619, ip1db_dbm=-21.099, supply_mw=60.18, pae_percent=6.5446, driver_swing_vpk=0.2431, output_drive_vpk=0.0978, driver_compression_db=0.1693, drv_ce_vce_peak_v=0.8975, drv_ce_vcb_peak_v=0.1101, drv_cb_vce_peak_v=1.6057, drv_cb_vcb_peak_v=0.8268, out_ce_vce_peak_v=1.0897, out_ce_vcb_peak_v=0.3281, out_cb_vce_peak_v=2.3046, out_cb_vcb_peak_v=1.548, mirror_helper_vce_peak_v=0.7313, mirror_cascode_vce_peak_v=0.8751, mirror_cascode_vcb_peak_v=0.0579, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=16.893, out_cb_device_ib_ua=47.333, drv_cbp_shift_mv=-0.4456, drv_cbn_shift_mv=-0.4452, out_cbp_shift_mv=4.2585, out_cbn_shift_mv=4.2594
compression_low slow_hot: gain_ss_db=21.671, op1db_dbm=0.6169, ip1db_dbm=-20.054, supply_mw=31.834, pae_percent=3.5897, driver_swing_vpk=0.2012, output_drive_vpk=0.0813, driver_compression_db=0.1931, drv_ce_vce_peak_v=0.9442, drv_ce_vcb_peak_v=0.1896, drv_cb_vce_peak_v=1.5206, drv_cb_vcb_peak_v=0.7718, out_ce_vce_peak_v=1.0856, out_ce_vcb_peak_v=0.3384, out_cb_vce_peak_v=1.7842, out_cb_vcb_peak_v=1.0379, mirror_helper_vce_peak_v=1.0105, mirror_cascode_vce_peak_v=0.7667, mirror_cascode_vcb_peak_v=-0.0513, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=7.7701, out_cb_device_ib_ua=29.023, drv_cbp_shift_mv=-0.8535, drv_cbn_shift_mv=-0.8531, out_cbp_shift_mv=0.0166, out_cbn_shift_mv=0.017
compression_high slow_hot mismatch: 1 of 3 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/worst_seed/spec/compression_high/slow_hot_sample_2/run.log
compression_low slow_hot mismatch: 2 of 10 runs failed: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/worst_seed/spec/compression_low/slow_hot_sample_2/run.log
row op1db_60g_high, met on the schematic: 5.9619 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.6169 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.18 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.8341 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 28.0612 dB (at least 12) at slow_hot
row function, met on the schematic: 28.0612 dB (at least 12) at slow_hot
row driver_compression_high, met on the schematic: 0.1693 dB (at most 0.2) at slow_hot
row driver_compression_low, met on the schematic: 0.1931 dB (at most 0.2) at slow_hot
row op1db_60g_high_seeded, not measured: 1 of 3 runs gave no value: at slow_hot sample 2, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/worst_seed/spec/compression_high/slow_hot_sample_2/run.log
row op1db_60g_low_seeded, not measured: 2 of 10 runs gave no value: at slow_hot sample 2, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 6 more; see build/worst_seed/spec/compression_low/slow_hot_sample_2/run.log
```
