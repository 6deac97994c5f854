# Every CB strip inductance times 0.5, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every CB strip inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/strip_x0.5): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=27.911, op1db_dbm=5.9658, ip1db_dbm=-20.945, supply_mw=60.179, pae_percent=6.5501, driver_swing_vpk=0.2439, output_drive_vpk=0.0981, driver_compression_db=0.1685, drv_ce_vce_peak_v=0.8953, drv_ce_vcb_peak_v=0.1077, drv_cb_vce_peak_v=1.6038, drv_cb_vcb_peak_v=0.824, out_ce_vce_peak_v=1.0896, out_ce_vcb_peak_v=0.3267, out_cb_vce_peak_v=2.2935, out_cb_vcb_peak_v=1.5357, mirror_helper_vce_peak_v=0.7316, mirror_cascode_vce_peak_v=0.8751, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=16.875, out_cb_device_ib_ua=47.342, drv_cbp_shift_mv=-0.4143, drv_cbn_shift_mv=-0.4145, out_cbp_shift_mv=4.3105, out_cbn_shift_mv=4.3114
compression_low slow_hot: gain_ss_db=21.571, op1db_dbm=0.6164, ip1db_dbm=-19.954, supply_mw=31.844, pae_percent=3.5874, driver_swing_vpk=0.2018, output_drive_vpk=0.0815, driver_compression_db=0.1882, drv_ce_vce_peak_v=0.9504, drv_ce_vcb_peak_v=0.2033, drv_cb_vce_peak_v=1.5361, drv_cb_vcb_peak_v=0.7941, out_ce_vce_peak_v=1.096, out_ce_vcb_peak_v=0.3576, out_cb_vce_peak_v=1.8638, out_cb_vcb_peak_v=1.1307, mirror_helper_vce_peak_v=1.004, mirror_cascode_vce_peak_v=0.7671, mirror_cascode_vcb_peak_v=-0.0508, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=8.0263, out_cb_device_ib_ua=29.672, drv_cbp_shift_mv=-1.3295, drv_cbn_shift_mv=-1.3297, out_cbp_shift_mv=-0.5071, out_cbn_shift_mv=-0.5066
row op1db_60g_high, met on the schematic: 5.9658 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.6164 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.1793 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.8443 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 27.9106 dB (at least 12) at slow_hot
row function, met on the schematic: 27.9106 dB (at least 12) at slow_hot
row driver_compression_high, met on the schematic: 0.1685 dB (at most 0.2) at slow_hot
row driver_compression_low, met on the schematic: 0.1882 dB (at most 0.2) at slow_hot
```
