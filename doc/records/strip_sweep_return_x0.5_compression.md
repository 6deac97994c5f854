# Every emitter-return inductance times 0.5, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every emitter-return inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/return_x0.5): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=29.361, op1db_dbm=6.0863, ip1db_dbm=-22.275, supply_mw=60.192, pae_percent=6.7368, driver_swing_vpk=0.2196, output_drive_vpk=0.093, driver_compression_db=0.0322, drv_ce_vce_peak_v=0.8916, drv_ce_vcb_peak_v=0.0975, drv_cb_vce_peak_v=1.591, drv_cb_vcb_peak_v=0.8036, out_ce_vce_peak_v=1.0869, out_ce_vcb_peak_v=0.32, out_cb_vce_peak_v=2.2555, out_cb_vcb_peak_v=1.493, mirror_helper_vce_peak_v=0.7332, mirror_cascode_vce_peak_v=0.875, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=16.772, out_cb_device_ib_ua=47.715, drv_cbp_shift_mv=-0.2371, drv_cbn_shift_mv=-0.2365, out_cbp_shift_mv=4.1361, out_cbn_shift_mv=4.137
compression_low slow_hot: gain_ss_db=22.735, op1db_dbm=0.755, ip1db_dbm=-20.98, supply_mw=31.893, pae_percent=3.7058, driver_swing_vpk=0.1987, output_drive_vpk=0.0826, driver_compression_db=0.0535, drv_ce_vce_peak_v=0.9453, drv_ce_vcb_peak_v=0.1904, drv_cb_vce_peak_v=1.5299, drv_cb_vcb_peak_v=0.7814, out_ce_vce_peak_v=1.0957, out_ce_vcb_peak_v=0.3523, out_cb_vce_peak_v=1.8308, out_cb_vcb_peak_v=1.0921, mirror_helper_vce_peak_v=1.0072, mirror_cascode_vce_peak_v=0.7669, mirror_cascode_vcb_peak_v=-0.051, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=7.7661, out_cb_device_ib_ua=29.406, drv_cbp_shift_mv=-0.8651, drv_cbn_shift_mv=-0.8645, out_cbp_shift_mv=-0.2647, out_cbn_shift_mv=-0.2643
row op1db_60g_high, met on the schematic: 6.0863 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.755 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.192 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.893 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 29.3615 dB (at least 12) at slow_hot
row function, met on the schematic: 29.3615 dB (at least 12) at slow_hot
row driver_compression_high, met on the schematic: 0.0322 dB (at most 0.2) at slow_hot
row driver_compression_low, met on the schematic: 0.0535 dB (at most 0.2) at slow_hot
```
