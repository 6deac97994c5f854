# Every emitter-return inductance times 2, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every emitter-return inductance of circuits/interconnect.spice is multiplied by 2 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/return_x2): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: failed. Exit status: 1. Rows not met or not measured: 2.

```
compression_high slow_hot: gain_ss_db=25.845, op1db_dbm=5.8149, ip1db_dbm=-19.03, supply_mw=60.166, pae_percent=6.32, driver_swing_vpk=0.3062, output_drive_vpk=0.1154, driver_compression_db=0.3851, drv_ce_vce_peak_v=0.9032, drv_ce_vcb_peak_v=0.1246, drv_cb_vce_peak_v=1.6242, drv_cb_vcb_peak_v=0.8538, out_ce_vce_peak_v=1.0879, out_ce_vcb_peak_v=0.3223, out_cb_vce_peak_v=2.2881, out_cb_vcb_peak_v=1.5274, mirror_helper_vce_peak_v=0.7324, mirror_cascode_vce_peak_v=0.8751, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=17.055, out_cb_device_ib_ua=47.269, drv_cbp_shift_mv=-0.7237, drv_cbn_shift_mv=-0.7234, out_cbp_shift_mv=4.2542, out_cbn_shift_mv=4.255
compression_low slow_hot: gain_ss_db=19.82, op1db_dbm=-0.048, ip1db_dbm=-18.868, supply_mw=31.728, pae_percent=3.0762, driver_swing_vpk=0.2104, output_drive_vpk=0.0806, driver_compression_db=0.446, drv_ce_vce_peak_v=0.9497, drv_ce_vcb_peak_v=0.2035, drv_cb_vce_peak_v=1.5249, drv_cb_vcb_peak_v=0.7821, out_ce_vce_peak_v=1.078, out_ce_vcb_peak_v=0.3337, out_cb_vce_peak_v=1.7839, out_cb_vcb_peak_v=1.0369, mirror_helper_vce_peak_v=1.01, mirror_cascode_vce_peak_v=0.7667, mirror_cascode_vcb_peak_v=-0.0512, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=8.022, out_cb_device_ib_ua=28.943, drv_cbp_shift_mv=-1.2902, drv_cbn_shift_mv=-1.2899, out_cbp_shift_mv=0.0982, out_cbn_shift_mv=0.0987
row op1db_60g_high, met on the schematic: 5.8149 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: -0.048 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.1659 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.7283 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 25.8449 dB (at least 12) at slow_hot
row function, met on the schematic: 25.8449 dB (at least 12) at slow_hot
row driver_compression_high, missed on the schematic: 0.3851 dB (at most 0.2) at slow_hot
row driver_compression_low, missed on the schematic: 0.446 dB (at most 0.2) at slow_hot
```
