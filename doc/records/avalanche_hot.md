# Long-range compression at 2.625 V and 85 C

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml compression_high --corner tt --at vdd=2.625 --at temp=85 --samples 0 --out build/avalanche_hot`

Exit status: 1. Rows not met or not measured: 1.

```
compression_high tt temp=85.0 vdd=2.625: gain_ss_db=32.53, op1db_dbm=7.0588, ip1db_dbm=-24.471, supply_mw=64.092, pae_percent=7.9208, driver_swing_vpk=0.2309, output_drive_vpk=0.0944, driver_compression_db=0.3375, drv_ce_vce_peak_v=1.0963, drv_ce_vcb_peak_v=0.3171, drv_cb_vce_peak_v=1.6541, drv_cb_vcb_peak_v=0.879, out_ce_vce_peak_v=1.353, out_ce_vcb_peak_v=0.6022, out_cb_vce_peak_v=2.4161, out_cb_vcb_peak_v=1.6689, mirror_helper_vce_peak_v=1.2961, mirror_cascode_vce_peak_v=0.5488, mirror_cascode_vcb_peak_v=-0.2563, mirror_reference_vce_peak_v=1.0415, drv_cb_base_ua=8.1874, out_cb_base_ua=8.9528, drv_cbp_shift_mv=-0.194, drv_cbn_shift_mv=-0.1946, out_cbp_shift_mv=21.759, out_cbn_shift_mv=21.758
row op1db_60g_high, met on the schematic: 7.0588 dBm (at least 5) at tt temp=85.0 vdd=2.625
row supply_power_high, met on the schematic: 64.0923 mW (at most 70) at tt temp=85.0 vdd=2.625
row function_typical, met on the schematic: 32.5302 dB (at least 12) at tt temp=85.0 vdd=2.625
row function, met on the schematic: 32.5302 dB (at least 12) at tt temp=85.0 vdd=2.625
row driver_compression_high, missed on the schematic: 0.3375 dB (at most 0.2) at tt temp=85.0 vdd=2.625
```
