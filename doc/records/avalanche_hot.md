# Long-range compression at 2.625 V and 85 C

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit 00abd16.

Command: `signoff sim signoff/aubade_chirp.toml compression_high --corner tt --at vdd=2.625 --at temp=85 --samples 0 -j 1 --out build/avalanche_hot`

Result: failed. Exit status: 1. Rows not met or not measured: 1.

```
compression_high tt temp=85.0 vdd=2.625: gain_ss_db=32.498, op1db_dbm=7.2829, ip1db_dbm=-24.216, supply_mw=69.092, pae_percent=7.7367, driver_swing_vpk=0.2379, output_drive_vpk=0.0972, driver_compression_db=0.3109, drv_ce_vce_peak_v=1.0959, drv_ce_vcb_peak_v=0.3165, drv_cb_vce_peak_v=1.6397, drv_cb_vcb_peak_v=0.8647, out_ce_vce_peak_v=1.3026, out_ce_vcb_peak_v=0.5523, out_cb_vce_peak_v=2.4473, out_cb_vcb_peak_v=1.7005, mirror_helper_vce_peak_v=1.2945, mirror_cascode_vce_peak_v=0.5491, mirror_cascode_vcb_peak_v=-0.256, mirror_reference_vce_peak_v=1.0413, drv_cb_device_ib_ua=8.2081, out_cb_device_ib_ua=3.463, drv_cbp_shift_mv=-0.2014, drv_cbn_shift_mv=-0.202, out_cbp_shift_mv=6.1727, out_cbn_shift_mv=6.1723
row op1db_60g_high, met on the schematic: 7.2829 dBm (at least 5) at tt temp=85.0 vdd=2.625
row supply_power_high, met on the schematic: 69.0921 mW (at most 70) at tt temp=85.0 vdd=2.625
row function_typical, met on the schematic: 32.4985 dB (at least 12) at tt temp=85.0 vdd=2.625
row function, met on the schematic: 32.4985 dB (at least 12) at tt temp=85.0 vdd=2.625
row driver_compression_high, missed on the schematic: 0.3109 dB (at most 0.2) at tt temp=85.0 vdd=2.625
```
