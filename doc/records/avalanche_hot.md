# Long-range compression at 2.625 V and 85 C

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml compression_high --corner tt --at vdd=2.625 --at temp=85 --samples 0 --out build/avalanche_hot`

Exit status: 0. Rows not met or not measured: 0.

```
compression_high tt temp=85.0 vdd=2.625: gain_ss_db=33.601, op1db_dbm=7.944, ip1db_dbm=-24.657, supply_mw=63.683, driver_swing_vpk=0.2494, output_drive_vpk=0.1062, driver_compression_db=0.2468, output_stage_compression_db=0.9966, drv_ce_vce_peak_v=1.1006, drv_ce_vcb_peak_v=0.3247, drv_cb_vce_peak_v=1.6503, drv_cb_vcb_peak_v=0.8798, out_ce_vce_peak_v=1.1837, out_ce_vcb_peak_v=0.4412, out_cb_vce_peak_v=2.7709, out_cb_vcb_peak_v=2.0409, mirror_helper_vce_peak_v=1.2928, mirror_cascode_vce_peak_v=0.549, mirror_cascode_vcb_peak_v=-0.2562, mirror_reference_vce_peak_v=1.0416, drv_cb_base_ua=8.2769, out_cb_base_ua=-22.298, drv_cbp_shift_mv=-0.3352, drv_cbn_shift_mv=-0.3364, out_cbp_shift_mv=57.505, out_cbn_shift_mv=57.505
row op1db_60g_high, met on the schematic: 7.944 dBm (at least 5) at tt temp=85.0 vdd=2.625
row supply_power_high, met on the schematic: 63.6834 mW (at most 70) at tt temp=85.0 vdd=2.625
row function_typical, met on the schematic: 33.6014 dB (at least 12) at tt temp=85.0 vdd=2.625
row function, met on the schematic: 33.6014 dB (at least 12) at tt temp=85.0 vdd=2.625
```
