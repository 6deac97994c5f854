# Every strip and emitter-return inductance times 0.5, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/both_x0.5): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=29.265, op1db_dbm=6.0873, ip1db_dbm=-22.178, supply_mw=60.188, pae_percent=6.7386, driver_swing_vpk=0.2199, output_drive_vpk=0.0931, driver_compression_db=0.0363, drv_ce_vce_peak_v=0.8897, drv_ce_vcb_peak_v=0.0956, drv_cb_vce_peak_v=1.5896, drv_cb_vcb_peak_v=0.8018, out_ce_vce_peak_v=1.0869, out_ce_vcb_peak_v=0.3192, out_cb_vce_peak_v=2.248, out_cb_vcb_peak_v=1.4848, mirror_helper_vce_peak_v=0.7333, mirror_cascode_vce_peak_v=0.875, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=16.765, out_cb_device_ib_ua=47.919, drv_cbp_shift_mv=-0.2238, drv_cbn_shift_mv=-0.224, out_cbp_shift_mv=4.1157, out_cbn_shift_mv=4.1165
compression_low slow_hot: gain_ss_db=22.663, op1db_dbm=0.727, ip1db_dbm=-20.936, supply_mw=31.893, pae_percent=3.6816, driver_swing_vpk=0.1986, output_drive_vpk=0.0825, driver_compression_db=0.0544, drv_ce_vce_peak_v=0.9439, drv_ce_vcb_peak_v=0.1887, drv_cb_vce_peak_v=1.5301, drv_cb_vcb_peak_v=0.7805, out_ce_vce_peak_v=1.0952, out_ce_vcb_peak_v=0.352, out_cb_vce_peak_v=1.8277, out_cb_vcb_peak_v=1.0891, mirror_helper_vce_peak_v=1.0073, mirror_cascode_vce_peak_v=0.7669, mirror_cascode_vcb_peak_v=-0.051, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=7.7667, out_cb_device_ib_ua=29.362, drv_cbp_shift_mv=-0.8616, drv_cbn_shift_mv=-0.8617, out_cbp_shift_mv=-0.2775, out_cbn_shift_mv=-0.277
row op1db_60g_high, met on the schematic: 6.0873 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.727 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.1877 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.8927 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 29.265 dB (at least 12) at slow_hot
row function, met on the schematic: 29.265 dB (at least 12) at slow_hot
row driver_compression_high, met on the schematic: 0.0363 dB (at most 0.2) at slow_hot
row driver_compression_low, met on the schematic: 0.0544 dB (at most 0.2) at slow_hot
```
