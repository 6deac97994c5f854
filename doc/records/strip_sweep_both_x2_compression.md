# Every strip and emitter-return inductance times 2, compression at slow_hot

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by 2 in a copy of the project, and OP1dB and the driver's own compression at the chain's OP1dB are read at slow_hot in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/both_x2): `signoff sim signoff/aubade_chirp.toml compression_high compression_low --corner slow_hot --samples 0 -j 2 --out build/strip_compression`

Result: failed. Exit status: 1. Rows not met or not measured: 2.

```
compression_high slow_hot: gain_ss_db=25.586, op1db_dbm=5.8402, ip1db_dbm=-18.746, supply_mw=60.172, pae_percent=6.3549, driver_swing_vpk=0.3067, output_drive_vpk=0.1156, driver_compression_db=0.3913, drv_ce_vce_peak_v=0.9017, drv_ce_vcb_peak_v=0.1221, drv_cb_vce_peak_v=1.6214, drv_cb_vcb_peak_v=0.849, out_ce_vce_peak_v=1.0872, out_ce_vcb_peak_v=0.319, out_cb_vce_peak_v=2.2724, out_cb_vcb_peak_v=1.5099, mirror_helper_vce_peak_v=0.733, mirror_cascode_vce_peak_v=0.8751, mirror_cascode_vcb_peak_v=0.0578, mirror_reference_vce_peak_v=0.8097, drv_cb_device_ib_ua=17.023, out_cb_device_ib_ua=47.457, drv_cbp_shift_mv=-0.6506, drv_cbn_shift_mv=-0.6504, out_cbp_shift_mv=4.2567, out_cbn_shift_mv=4.2575
compression_low slow_hot: gain_ss_db=19.637, op1db_dbm=0.1174, ip1db_dbm=-18.52, supply_mw=31.774, pae_percent=3.1892, driver_swing_vpk=0.2142, output_drive_vpk=0.0821, driver_compression_db=0.4411, drv_ce_vce_peak_v=0.9488, drv_ce_vcb_peak_v=0.2016, drv_cb_vce_peak_v=1.5249, drv_cb_vcb_peak_v=0.7797, out_ce_vce_peak_v=1.0768, out_ce_vcb_peak_v=0.3316, out_cb_vce_peak_v=1.7772, out_cb_vcb_peak_v=1.0285, mirror_helper_vce_peak_v=1.0103, mirror_cascode_vce_peak_v=0.7667, mirror_cascode_vcb_peak_v=-0.0512, mirror_reference_vce_peak_v=0.8111, drv_cb_device_ib_ua=8.0102, out_cb_device_ib_ua=28.913, drv_cbp_shift_mv=-1.2641, drv_cbn_shift_mv=-1.2641, out_cbp_shift_mv=0.1114, out_cbn_shift_mv=0.1118
row op1db_60g_high, met on the schematic: 5.8402 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.1174 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 60.1716 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.7742 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 25.5864 dB (at least 12) at slow_hot
row function, met on the schematic: 25.5864 dB (at least 12) at slow_hot
row driver_compression_high, missed on the schematic: 0.3913 dB (at most 0.2) at slow_hot
row driver_compression_low, missed on the schematic: 0.4411 dB (at most 0.2) at slow_hot
```
