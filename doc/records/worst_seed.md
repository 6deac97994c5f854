# Compression at slow_hot on the worst no-drive mismatch sample

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/worst_seed.toml compression_high compression_low --corner slow_hot --out build/worst_seed`

Exit status: 0. Rows not met or not measured: 0.

```
compression_high slow_hot: gain_ss_db=28.946, op1db_dbm=6.6376, ip1db_dbm=-21.308, supply_mw=56.261, driver_swing_vpk=0.2478, output_drive_vpk=0.1039, driver_compression_db=0.129, output_stage_compression_db=0.9963, drv_ce_vce_peak_v=0.9031, drv_ce_vcb_peak_v=0.12, drv_cb_vce_peak_v=1.6065, drv_cb_vcb_peak_v=0.8312, out_ce_vce_peak_v=0.9463, out_ce_vcb_peak_v=0.1885, out_cb_vce_peak_v=2.5723, out_cb_vcb_peak_v=1.83, mirror_helper_vce_peak_v=0.731, mirror_cascode_vce_peak_v=0.8749, mirror_cascode_vcb_peak_v=0.0577, mirror_reference_vce_peak_v=0.81, drv_cb_base_ua=17.033, out_cb_base_ua=26.233, drv_cbp_shift_mv=-0.6603, drv_cbn_shift_mv=-0.6608, out_cbp_shift_mv=43.92, out_cbn_shift_mv=43.919
compression_low slow_hot: gain_ss_db=22.242, op1db_dbm=0.3794, ip1db_dbm=-20.863, supply_mw=31.455, driver_swing_vpk=0.1844, output_drive_vpk=0.0775, driver_compression_db=0.2386, output_stage_compression_db=0.9978, drv_ce_vce_peak_v=0.9474, drv_ce_vcb_peak_v=0.1955, drv_cb_vce_peak_v=1.5151, drv_cb_vcb_peak_v=0.7689, out_ce_vce_peak_v=0.9395, out_ce_vcb_peak_v=0.195, out_cb_vce_peak_v=1.9421, out_cb_vcb_peak_v=1.2018, mirror_helper_vce_peak_v=1.0106, mirror_cascode_vce_peak_v=0.7667, mirror_cascode_vcb_peak_v=-0.0513, mirror_reference_vce_peak_v=0.8111, drv_cb_base_ua=7.8993, out_cb_base_ua=25.537, drv_cbp_shift_mv=-1.0167, drv_cbn_shift_mv=-1.0171, out_cbp_shift_mv=2.0115, out_cbn_shift_mv=2.0113
compression_high slow_hot mismatch: gain_ss_db=28.482..29.16(sigma 0.307), op1db_dbm=6.2628..6.9697(sigma 0.361), ip1db_dbm=-21.29..-20.593(sigma 0.337), supply_mw=53.837..57.289(sigma 1.48), driver_swing_vpk=0.2383..0.2524(sigma 0.00618), output_drive_vpk=0.1001..0.1067(sigma 0.00276), driver_compression_db=0.1006..0.1899(sigma 0.0383), output_stage_compression_db=0.9961..0.9976(sigma 0.000656), drv_ce_vce_peak_v=0.9016..0.9144(sigma 0.00619), drv_ce_vcb_peak_v=0.1184..0.1351(sigma 0.00718), drv_cb_vce_peak_v=1.5928..1.6114(sigma 0.009), drv_cb_vcb_peak_v=0.8234..0.8425(sigma 0.00882), out_ce_vce_peak_v=0.9246..0.9514(sigma 0.0121), out_ce_vcb_peak_v=0.1673..0.1931(sigma 0.0118), out_cb_vce_peak_v=2.5138..2.6216(sigma 0.0503), out_cb_vcb_peak_v=1.7735..1.8778(sigma 0.0483), mirror_helper_vce_peak_v=0.7121..0.7655(sigma 0.0248), mirror_cascode_vce_peak_v=0.8711..0.8761(sigma 0.0024), mirror_cascode_vcb_peak_v=0.0457..0.0591(sigma 0.00598), mirror_reference_vce_peak_v=0.7977..0.8113(sigma 0.0073), drv_cb_base_ua=15.237..17.736(sigma 1.14), out_cb_base_ua=26.405..33.484(sigma 3.23), drv_cbp_shift_mv=-0.7092..-0.6253(sigma 0.0397), drv_cbn_shift_mv=-0.7095..-0.6257(sigma 0.0397), out_cbp_shift_mv=38.129..47.127(sigma 3.81), out_cbn_shift_mv=38.129..47.126(sigma 3.81)
compression_low slow_hot mismatch: gain_ss_db=21.299..23.039(sigma 0.637), op1db_dbm=-0.4106..0.9872(sigma 0.523), ip1db_dbm=-21.051..-20.42(sigma 0.211), supply_mw=29.975..32.788(sigma 0.906), driver_swing_vpk=0.1765..0.1928(sigma 0.00496), output_drive_vpk=0.0743..0.0811(sigma 0.00214), driver_compression_db=0.1775..0.2896(sigma 0.035), output_stage_compression_db=0.9976..0.9987(sigma 0.00037), drv_ce_vce_peak_v=0.9442..0.9597(sigma 0.00556), drv_ce_vcb_peak_v=0.1921..0.2122(sigma 0.00683), drv_cb_vce_peak_v=1.5065..1.532(sigma 0.00776), drv_cb_vcb_peak_v=0.7638..0.7766(sigma 0.0045), out_ce_vce_peak_v=0.926..0.9467(sigma 0.00628), out_ce_vcb_peak_v=0.1843..0.2019(sigma 0.00541), out_cb_vce_peak_v=1.8974..1.9962(sigma 0.0376), out_cb_vcb_peak_v=1.1611..1.2563(sigma 0.0366), mirror_helper_vce_peak_v=0.9885..1.0246(sigma 0.0135), mirror_cascode_vce_peak_v=0.7609..0.7784(sigma 0.00567), mirror_cascode_vcb_peak_v=-0.0553..-0.0442(sigma 0.00439), mirror_reference_vce_peak_v=0.7987..0.8149(sigma 0.00623), drv_cb_base_ua=7.3574..8.5349(sigma 0.467), out_cb_base_ua=24.347..27.022(sigma 0.937), drv_cbp_shift_mv=-1.0479..-0.963(sigma 0.0297), drv_cbn_shift_mv=-1.0483..-0.9635(sigma 0.0296), out_cbp_shift_mv=1.2163..2.8348(sigma 0.528), out_cbn_shift_mv=1.2162..2.8346(sigma 0.528)
row op1db_60g_high, met on the schematic: 6.6376 dBm (at least 5) at slow_hot
row op1db_60g_low, met on the schematic: 0.3794 dBm (at least -1) at slow_hot
row supply_power_high, met on the schematic: 56.2614 mW (at most 70) at slow_hot
row supply_power_low, met on the schematic: 31.4552 mW (at most 37) at slow_hot
row function_typical, met on the schematic: 28.946 dB (at least 12) at slow_hot
row function, met on the schematic: 28.946 dB (at least 12) at slow_hot
row op1db_60g_high_seeded, met on the schematic: 6.2628 dBm (at least 5) at slow_hot sample 4; 4 values from 6.2628 to 6.9697
row op1db_60g_low_seeded, met on the schematic: -0.4106 dBm (at least -1) at slow_hot sample 8; 8 values from -0.4106 to 0.9872
```
