# Compression at slow_hot on the worst no-drive mismatch sample

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/worst_seed.toml compression_high compression_low --corner slow_hot --samples 2 --out build/worst_seed`

Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=28.946, op1db_dbm=6.6376, ip1db_dbm=-21.308, supply_mw=56.261, driver_swing_vpk=0.2478, output_drive_vpk=0.1039, driver_compression_db=0.129, output_stage_compression_db=0.9963, drv_ce_vce_peak_v=0.9031, drv_ce_vcb_peak_v=0.12, drv_cb_vce_peak_v=1.6065, drv_cb_vcb_peak_v=0.8312, out_ce_vce_peak_v=0.9463, out_ce_vcb_peak_v=0.1885, out_cb_vce_peak_v=2.5723, out_cb_vcb_peak_v=1.83, mirror_helper_vce_peak_v=0.731, mirror_cascode_vce_peak_v=0.8749, mirror_cascode_vcb_peak_v=0.0577, mirror_reference_vce_peak_v=0.81, drv_cb_base_ua=17.033, out_cb_base_ua=26.233, drv_cbp_shift_mv=-0.6603, drv_cbn_shift_mv=-0.6608, out_cbp_shift_mv=43.92, out_cbn_shift_mv=43.919
compression_low slow_hot: gain_ss_db=22.242, op1db_dbm=0.3794, ip1db_dbm=-20.863, supply_mw=31.455, driver_swing_vpk=0.1844, output_drive_vpk=0.0775, driver_compression_db=0.2386, output_stage_compression_db=0.9978, drv_ce_vce_peak_v=0.9474, drv_ce_vcb_peak_v=0.1955, drv_cb_vce_peak_v=1.5151, drv_cb_vcb_peak_v=0.7689, out_ce_vce_peak_v=0.9395, out_ce_vcb_peak_v=0.195, out_cb_vce_peak_v=1.9421, out_cb_vcb_peak_v=1.2018, mirror_helper_vce_peak_v=1.0106, mirror_cascode_vce_peak_v=0.7667, mirror_cascode_vcb_peak_v=-0.0513, mirror_reference_vce_peak_v=0.8111, drv_cb_base_ua=7.8993, out_cb_base_ua=25.537, drv_cbp_shift_mv=-1.0167, drv_cbn_shift_mv=-1.0171, out_cbp_shift_mv=2.0115, out_cbn_shift_mv=2.0113
compression_high slow_hot mismatch: gain_ss_db=28.563..29.16(sigma 0.422), op1db_dbm=6.8696..6.9697(sigma 0.0708), ip1db_dbm=-21.29..-20.593(sigma 0.493), supply_mw=54.926..57.289(sigma 1.67), driver_swing_vpk=0.2485..0.2524(sigma 0.00276), output_drive_vpk=0.1043..0.1067(sigma 0.0017), driver_compression_db=0.1537..0.1899(sigma 0.0256), output_stage_compression_db=0.9961..0.9976(sigma 0.00106), drv_ce_vce_peak_v=0.9016..0.9018(sigma 0.000141), drv_ce_vcb_peak_v=0.1184..0.1241(sigma 0.00403), drv_cb_vce_peak_v=1.6107..1.6114(sigma 0.000495), drv_cb_vcb_peak_v=0.827..0.837(sigma 0.00707), out_ce_vce_peak_v=0.9246..0.948(sigma 0.0165), out_ce_vcb_peak_v=0.1673..0.1884(sigma 0.0149), out_cb_vce_peak_v=2.6145..2.6216(sigma 0.00502), out_cb_vcb_peak_v=1.8688..1.8778(sigma 0.00636), mirror_helper_vce_peak_v=0.7121..0.7655(sigma 0.0378), mirror_cascode_vce_peak_v=0.8758..0.8761(sigma 0.000212), mirror_cascode_vcb_peak_v=0.0503..0.0591(sigma 0.00622), mirror_reference_vce_peak_v=0.7982..0.8113(sigma 0.00926), drv_cb_base_ua=17.547..17.736(sigma 0.133), out_cb_base_ua=26.405..33.484(sigma 5.01), drv_cbp_shift_mv=-0.7092..-0.6506(sigma 0.0414), drv_cbn_shift_mv=-0.7095..-0.6512(sigma 0.0412), out_cbp_shift_mv=40.495..47.127(sigma 4.69), out_cbn_shift_mv=40.494..47.126(sigma 4.69)
compression_low slow_hot mismatch: gain_ss_db=22.183..22.965(sigma 0.553), op1db_dbm=0.7626..0.9738(sigma 0.149), ip1db_dbm=-20.991..-20.42(sigma 0.404), supply_mw=31.31..32.788(sigma 1.05), driver_swing_vpk=0.1869..0.1894(sigma 0.00177), output_drive_vpk=0.0787..0.0802(sigma 0.00106), driver_compression_db=0.2027..0.2346(sigma 0.0226), output_stage_compression_db=0.9976..0.9987(sigma 0.000778), drv_ce_vce_peak_v=0.9451..0.9457(sigma 0.000424), drv_ce_vcb_peak_v=0.1921..0.1974(sigma 0.00375), drv_cb_vce_peak_v=1.5203..1.5207(sigma 0.000283), drv_cb_vcb_peak_v=0.7666..0.7725(sigma 0.00417), out_ce_vce_peak_v=0.926..0.94(sigma 0.0099), out_ce_vcb_peak_v=0.1843..0.1947(sigma 0.00735), out_cb_vce_peak_v=1.9758..1.9931(sigma 0.0122), out_cb_vcb_peak_v=1.229..1.2528(sigma 0.0168), mirror_helper_vce_peak_v=0.9885..1.0206(sigma 0.0227), mirror_cascode_vce_peak_v=0.7695..0.7739(sigma 0.00311), mirror_cascode_vcb_peak_v=-0.0527..-0.0479(sigma 0.00339), mirror_reference_vce_peak_v=0.7994..0.8125(sigma 0.00926), drv_cb_base_ua=8.3231..8.3499(sigma 0.019), out_cb_base_ua=26.846..27.022(sigma 0.124), drv_cbp_shift_mv=-1.0301..-1.0241(sigma 0.00424), drv_cbn_shift_mv=-1.0303..-1.0245(sigma 0.0041), out_cbp_shift_mv=1.5517..2.8348(sigma 0.907), out_cbn_shift_mv=1.5516..2.8346(sigma 0.907)
row op1db_60g_high, met on the schematic: 6.6376 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.3794 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 56.2614 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.4552 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 28.946 dB (at least 12) at slow_hot
row function, met on the schematic: 28.946 dB (at least 12) at slow_hot
row op1db_60g_high_seeded, met on the schematic: 6.8696 dBm (at least 5) at slow_hot sample 2; 2 values from 6.8696 to 6.9697
row op1db_60g_low_seeded, met on the schematic: 0.7626 dBm (at least -1) at slow_hot sample 1; 2 values from 0.7626 to 0.9738
```
