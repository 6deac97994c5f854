# Every CB strip inductance times 2, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every CB strip inductance of circuits/interconnect.spice is multiplied by 2 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/strip_x2): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=27.872, op1db_dbm=5.9595, ip1db_dbm=-20.912, supply_mw=60.183, pae_percent=6.54, driver_swing_vpk=0.2427, output_drive_vpk=0.0977, driver_compression_db=0.1776, drv_ce_vce_peak_v=0.8959, drv_ce_vcb_peak_v=0.1079, drv_cb_vce_peak_v=1.6042, drv_cb_vcb_peak_v=0.8241, out_ce_vce_peak_v=1.0862, out_ce_vcb_peak_v=0.3245, out_cb_vce_peak_v=2.2933, out_cb_vcb_peak_v=1.5349, mirror_helper_vce_peak_v=0.7319, mirror_cascode_vce_peak_v=0.8751, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=16.877, out_cb_device_ib_ua=47.277, drv_cbp_shift_mv=-0.4095, drv_cbn_shift_mv=-0.4094, out_cbp_shift_mv=4.3305, out_cbn_shift_mv=4.3313
compression_low slow_hot: gain_ss_db=21.527, op1db_dbm=0.7407, ip1db_dbm=-19.786, supply_mw=31.888, pae_percent=3.6862, driver_swing_vpk=0.2047, output_drive_vpk=0.0827, driver_compression_db=0.1797, drv_ce_vce_peak_v=0.9509, drv_ce_vcb_peak_v=0.2034, drv_cb_vce_peak_v=1.5355, drv_cb_vcb_peak_v=0.7931, out_ce_vce_peak_v=1.096, out_ce_vcb_peak_v=0.3558, out_cb_vce_peak_v=1.8619, out_cb_vcb_peak_v=1.1268, mirror_helper_vce_peak_v=1.0042, mirror_cascode_vce_peak_v=0.7671, mirror_cascode_vcb_peak_v=-0.0508, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=8.021, out_cb_device_ib_ua=29.667, drv_cbp_shift_mv=-1.3199, drv_cbn_shift_mv=-1.3198, out_cbp_shift_mv=-0.3955, out_cbn_shift_mv=-0.3951
row op1db_60g_high, met on the schematic: 5.9595 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.7407 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.1834 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.888 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 27.8719 dB (at least 12) at slow_hot
row function, met on the schematic: 27.8719 dB (at least 12) at slow_hot
row driver_compression_high, met on the schematic: 0.1776 dB (at most 0.2) at slow_hot
row driver_compression_low, met on the schematic: 0.1797 dB (at most 0.2) at slow_hot
```
