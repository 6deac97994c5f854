# Saturated drive into a 3:1 load at eight phases and three frequencies, fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit f56ccb6.

Command: `signoff sim sweeps/saturation.toml saturation_vswr --corner fast_cold --at phase=0,45,90,135,180,225,270,315 --at freq=57e9,60e9,64e9 --samples 0 -j 2 --out build/saturation_phases`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
saturation_vswr fast_cold freq=57000000000.0 phase=0.0: drive_dbm=-10, drive_ghz=57, pout_dbm=7.2779, pout_settle_db=0.0058, dc_power_idle_mw=69.839, dc_power_mw=141.36, pae_percent=3.709, load_gamma=0.4999, load_gamma_deg=-0.028, drv_ce_vce_peak_v=1.0882, drv_ce_vcb_peak_v=0.3699, drv_cb_vce_peak_v=2.1213, drv_cb_vcb_peak_v=1.2991, out_ce_vce_peak_v=1.4562, out_ce_vcb_peak_v=0.7975, out_cb_vce_peak_v=3.6954, out_cb_vcb_peak_v=3.1897, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7254, mirror_cascode_vcb_peak_v=-0.1549, mirror_reference_vce_peak_v=0.9985, drv_cbp_shift_mv=-7.6521, drv_cbp_settle_mv=-0.359, drv_cbn_shift_mv=-7.6523, drv_cbn_settle_mv=-0.3592, out_cbp_shift_mv=-69.815, out_cbp_settle_mv=-1.4757, out_cbn_shift_mv=-69.813, out_cbn_settle_mv=-1.4749, out_cb_sag_mv=69.815 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=45.0: drive_dbm=-10, drive_ghz=57, pout_dbm=7.4015, pout_settle_db=0.0018, dc_power_idle_mw=69.839, dc_power_mw=142.27, pae_percent=3.7936, load_gamma=0.5, load_gamma_deg=44.967, drv_ce_vce_peak_v=1.0876, drv_ce_vcb_peak_v=0.3697, drv_cb_vce_peak_v=2.1466, drv_cb_vcb_peak_v=1.3197, out_ce_vce_peak_v=1.4632, out_ce_vcb_peak_v=0.8162, out_cb_vce_peak_v=3.7316, out_cb_vcb_peak_v=3.2194, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7256, mirror_cascode_vcb_peak_v=-0.1548, mirror_reference_vce_peak_v=0.9985, drv_cbp_shift_mv=-7.7044, drv_cbp_settle_mv=-0.3636, drv_cbn_shift_mv=-7.7042, drv_cbn_settle_mv=-0.3634, out_cbp_shift_mv=-72.475, out_cbp_settle_mv=-0.8885, out_cbn_shift_mv=-72.473, out_cbn_settle_mv=-0.8842, out_cb_sag_mv=72.475 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=90.0: drive_dbm=-10, drive_ghz=57, pout_dbm=8.6811, pout_settle_db=0.0068, dc_power_idle_mw=69.839, dc_power_mw=144.77, pae_percent=5.0293, load_gamma=0.5, load_gamma_deg=89.977, drv_ce_vce_peak_v=1.087, drv_ce_vcb_peak_v=0.3689, drv_cb_vce_peak_v=2.1846, drv_cb_vcb_peak_v=1.3565, out_ce_vce_peak_v=1.4422, out_ce_vcb_peak_v=0.8174, out_cb_vce_peak_v=3.8206, out_cb_vcb_peak_v=3.3233, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.726, mirror_cascode_vcb_peak_v=-0.1543, mirror_reference_vce_peak_v=0.9986, drv_cbp_shift_mv=-7.4789, drv_cbp_settle_mv=-0.3371, drv_cbn_shift_mv=-7.479, drv_cbn_settle_mv=-0.3371, out_cbp_shift_mv=-85.825, out_cbp_settle_mv=-1.6758, out_cbn_shift_mv=-85.822, out_cbn_settle_mv=-1.6738, out_cb_sag_mv=85.825 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=135.0: drive_dbm=-10, drive_ghz=57, pout_dbm=10.953, pout_settle_db=0.0008, dc_power_idle_mw=69.839, dc_power_mw=149.53, pae_percent=8.2615, load_gamma=0.5, load_gamma_deg=134.97, drv_ce_vce_peak_v=1.0874, drv_ce_vcb_peak_v=0.3673, drv_cb_vce_peak_v=2.2308, drv_cb_vcb_peak_v=1.3974, out_ce_vce_peak_v=1.4623, out_ce_vcb_peak_v=0.8394, out_cb_vce_peak_v=3.7682, out_cb_vcb_peak_v=3.2459, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7267, mirror_cascode_vcb_peak_v=-0.1536, mirror_reference_vce_peak_v=0.9986, drv_cbp_shift_mv=-6.84, drv_cbp_settle_mv=-0.3028, drv_cbn_shift_mv=-6.8398, drv_cbn_settle_mv=-0.3027, out_cbp_shift_mv=-68.66, out_cbp_settle_mv=-0.5181, out_cbn_shift_mv=-68.66, out_cbn_settle_mv=-0.5191, out_cb_sag_mv=68.66 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=180.0: drive_dbm=-10, drive_ghz=57, pout_dbm=13.427, pout_settle_db=0.0069, dc_power_idle_mw=69.839, dc_power_mw=153.89, pae_percent=14.239, load_gamma=0.4999, load_gamma_deg=179.98, drv_ce_vce_peak_v=1.0901, drv_ce_vcb_peak_v=0.3658, drv_cb_vce_peak_v=2.2692, drv_cb_vcb_peak_v=1.4308, out_ce_vce_peak_v=1.4555, out_ce_vcb_peak_v=0.8437, out_cb_vce_peak_v=3.3999, out_cb_vcb_peak_v=2.7932, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7275, mirror_cascode_vcb_peak_v=-0.1528, mirror_reference_vce_peak_v=0.9985, drv_cbp_shift_mv=-5.2673, drv_cbp_settle_mv=-0.1374, drv_cbn_shift_mv=-5.2674, drv_cbn_settle_mv=-0.1374, out_cbp_shift_mv=-23.055, out_cbp_settle_mv=-1.095, out_cbn_shift_mv=-23.054, out_cbn_settle_mv=-1.0928, out_cb_sag_mv=23.055 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=225.0: drive_dbm=-10, drive_ghz=57, pout_dbm=13.008, pout_settle_db=0.0096, dc_power_idle_mw=69.839, dc_power_mw=148.78, pae_percent=13.367, load_gamma=0.5, load_gamma_deg=-135.03, drv_ce_vce_peak_v=1.089, drv_ce_vcb_peak_v=0.3676, drv_cb_vce_peak_v=2.1931, drv_cb_vcb_peak_v=1.3569, out_ce_vce_peak_v=1.4313, out_ce_vcb_peak_v=0.7955, out_cb_vce_peak_v=3.1681, out_cb_vcb_peak_v=2.5592, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7267, mirror_cascode_vcb_peak_v=-0.1536, mirror_reference_vce_peak_v=0.9985, drv_cbp_shift_mv=-6.2711, drv_cbp_settle_mv=-0.2597, drv_cbn_shift_mv=-6.271, drv_cbn_settle_mv=-0.2597, out_cbp_shift_mv=-25.823, out_cbp_settle_mv=-1.8734, out_cbn_shift_mv=-25.823, out_cbn_settle_mv=-1.8732, out_cb_sag_mv=25.823 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=270.0: drive_dbm=-10, drive_ghz=57, pout_dbm=10.237, pout_settle_db=-0.0024, dc_power_idle_mw=69.839, dc_power_mw=142.78, pae_percent=7.326, load_gamma=0.4999, load_gamma_deg=-90.034, drv_ce_vce_peak_v=1.0887, drv_ce_vcb_peak_v=0.3693, drv_cb_vce_peak_v=2.119, drv_cb_vcb_peak_v=1.2876, out_ce_vce_peak_v=1.4436, out_ce_vcb_peak_v=0.8003, out_cb_vce_peak_v=3.3796, out_cb_vcb_peak_v=2.8251, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7257, mirror_cascode_vcb_peak_v=-0.1546, mirror_reference_vce_peak_v=0.9984, drv_cbp_shift_mv=-7.2244, drv_cbp_settle_mv=-0.3224, drv_cbn_shift_mv=-7.2243, drv_cbn_settle_mv=-0.3223, out_cbp_shift_mv=-38.404, out_cbp_settle_mv=-0.0014, out_cbn_shift_mv=-38.404, out_cbn_settle_mv=-0.007, out_cb_sag_mv=38.404 and 9 more
saturation_vswr fast_cold freq=57000000000.0 phase=315.0: drive_dbm=-10, drive_ghz=57, pout_dbm=8.2099, pout_settle_db=0.0011, dc_power_idle_mw=69.839, dc_power_mw=141.38, pae_percent=4.6132, load_gamma=0.5, load_gamma_deg=-45.028, drv_ce_vce_peak_v=1.0884, drv_ce_vcb_peak_v=0.3697, drv_cb_vce_peak_v=2.1094, drv_cb_vcb_peak_v=1.2888, out_ce_vce_peak_v=1.4501, out_ce_vcb_peak_v=0.7913, out_cb_vce_peak_v=3.6052, out_cb_vcb_peak_v=3.0844, mirror_helper_vce_peak_v=1.45, mirror_cascode_vce_peak_v=0.7254, mirror_cascode_vcb_peak_v=-0.1549, mirror_reference_vce_peak_v=0.9985, drv_cbp_shift_mv=-7.5307, drv_cbp_settle_mv=-0.3548, drv_cbn_shift_mv=-7.5307, drv_cbn_settle_mv=-0.3548, out_cbp_shift_mv=-58.304, out_cbp_settle_mv=-0.6878, out_cbn_shift_mv=-58.306, out_cbn_settle_mv=-0.6847, out_cb_sag_mv=58.306 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=0.0: drive_dbm=-10, drive_ghz=60, pout_dbm=7.4437, pout_settle_db=0.0003, dc_power_idle_mw=69.839, dc_power_mw=153.48, pae_percent=3.5515, load_gamma=0.5, load_gamma_deg=-0.0216, drv_ce_vce_peak_v=1.0897, drv_ce_vcb_peak_v=0.3637, drv_cb_vce_peak_v=2.2176, drv_cb_vcb_peak_v=1.4258, out_ce_vce_peak_v=1.4894, out_ce_vcb_peak_v=0.852, out_cb_vce_peak_v=3.7532, out_cb_vcb_peak_v=3.2747, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7278, mirror_cascode_vcb_peak_v=-0.1526, mirror_reference_vce_peak_v=0.9987, drv_cbp_shift_mv=-7.8964, drv_cbp_settle_mv=-0.3301, drv_cbn_shift_mv=-7.8954, drv_cbn_settle_mv=-0.33, out_cbp_shift_mv=-63.66, out_cbp_settle_mv=-0.6643, out_cbn_shift_mv=-63.66, out_cbn_settle_mv=-0.6658, out_cb_sag_mv=63.66 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=45.0: drive_dbm=-10, drive_ghz=60, pout_dbm=7.5513, pout_settle_db=-0.0032, dc_power_idle_mw=69.839, dc_power_mw=153.38, pae_percent=3.6448, load_gamma=0.5, load_gamma_deg=44.957, drv_ce_vce_peak_v=1.0893, drv_ce_vcb_peak_v=0.3643, drv_cb_vce_peak_v=2.2247, drv_cb_vcb_peak_v=1.4371, out_ce_vce_peak_v=1.497, out_ce_vcb_peak_v=0.8653, out_cb_vce_peak_v=3.7967, out_cb_vcb_peak_v=3.3267, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7277, mirror_cascode_vcb_peak_v=-0.1527, mirror_reference_vce_peak_v=0.9988, drv_cbp_shift_mv=-8.0486, drv_cbp_settle_mv=-0.3256, drv_cbn_shift_mv=-8.048, drv_cbn_settle_mv=-0.3259, out_cbp_shift_mv=-68.916, out_cbp_settle_mv=0.1316, out_cbn_shift_mv=-68.919, out_cbn_settle_mv=0.128, out_cb_sag_mv=68.919 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=90.0: drive_dbm=-10, drive_ghz=60, pout_dbm=8.7643, pout_settle_db=0.0083, dc_power_idle_mw=69.839, dc_power_mw=155.27, pae_percent=4.7812, load_gamma=0.5, load_gamma_deg=89.963, drv_ce_vce_peak_v=1.0881, drv_ce_vcb_peak_v=0.3647, drv_cb_vce_peak_v=2.2534, drv_cb_vcb_peak_v=1.457, out_ce_vce_peak_v=1.4918, out_ce_vcb_peak_v=0.8873, out_cb_vce_peak_v=3.8598, out_cb_vcb_peak_v=3.4035, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.728, mirror_cascode_vcb_peak_v=-0.1523, mirror_reference_vce_peak_v=0.9988, drv_cbp_shift_mv=-8.3523, drv_cbp_settle_mv=-0.3516, drv_cbn_shift_mv=-8.3521, drv_cbn_settle_mv=-0.3517, out_cbp_shift_mv=-74.435, out_cbp_settle_mv=-2.0199, out_cbn_shift_mv=-74.437, out_cbn_settle_mv=-2.0129, out_cb_sag_mv=74.437 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=135.0: drive_dbm=-10, drive_ghz=60, pout_dbm=11.075, pout_settle_db=0.0042, dc_power_idle_mw=69.839, dc_power_mw=159.62, pae_percent=7.9611, load_gamma=0.5, load_gamma_deg=134.96, drv_ce_vce_peak_v=1.0858, drv_ce_vcb_peak_v=0.3644, drv_cb_vce_peak_v=2.2772, drv_cb_vcb_peak_v=1.4741, out_ce_vce_peak_v=1.4725, out_ce_vcb_peak_v=0.915, out_cb_vce_peak_v=3.8064, out_cb_vcb_peak_v=3.3246, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7289, mirror_cascode_vcb_peak_v=-0.1514, mirror_reference_vce_peak_v=0.9988, drv_cbp_shift_mv=-8.3786, drv_cbp_settle_mv=-0.3309, drv_cbn_shift_mv=-8.3786, drv_cbn_settle_mv=-0.3309, out_cbp_shift_mv=-71.219, out_cbp_settle_mv=-1.1139, out_cbn_shift_mv=-71.219, out_cbn_settle_mv=-1.1139, out_cb_sag_mv=71.219 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=180.0: drive_dbm=-10, drive_ghz=60, pout_dbm=13.613, pout_settle_db=0.0082, dc_power_idle_mw=69.839, dc_power_mw=167.98, pae_percent=13.62, load_gamma=0.4999, load_gamma_deg=179.97, drv_ce_vce_peak_v=1.0839, drv_ce_vcb_peak_v=0.3624, drv_cb_vce_peak_v=2.2981, drv_cb_vcb_peak_v=1.4846, out_ce_vce_peak_v=1.4847, out_ce_vcb_peak_v=0.9259, out_cb_vce_peak_v=3.4652, out_cb_vcb_peak_v=2.9049, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7303, mirror_cascode_vcb_peak_v=-0.15, mirror_reference_vce_peak_v=0.9989, drv_cbp_shift_mv=-7.5514, drv_cbp_settle_mv=-0.2583, drv_cbn_shift_mv=-7.5518, drv_cbn_settle_mv=-0.2583, out_cbp_shift_mv=-36.161, out_cbp_settle_mv=-1.3172, out_cbn_shift_mv=-36.163, out_cbn_settle_mv=-1.3223, out_cb_sag_mv=36.163 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=225.0: drive_dbm=-10, drive_ghz=60, pout_dbm=13.206, pout_settle_db=0.0009, dc_power_idle_mw=69.839, dc_power_mw=164.04, pae_percent=12.694, load_gamma=0.4999, load_gamma_deg=-135.03, drv_ce_vce_peak_v=1.0857, drv_ce_vcb_peak_v=0.3621, drv_cb_vce_peak_v=2.2261, drv_cb_vcb_peak_v=1.422, out_ce_vce_peak_v=1.4523, out_ce_vcb_peak_v=0.8913, out_cb_vce_peak_v=3.1791, out_cb_vcb_peak_v=2.621, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7297, mirror_cascode_vcb_peak_v=-0.1506, mirror_reference_vce_peak_v=0.9989, drv_cbp_shift_mv=-7.4142, drv_cbp_settle_mv=-0.2631, drv_cbn_shift_mv=-7.4142, drv_cbn_settle_mv=-0.2632, out_cbp_shift_mv=-28.576, out_cbp_settle_mv=-0.5868, out_cbn_shift_mv=-28.577, out_cbn_settle_mv=-0.5852, out_cb_sag_mv=28.577 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=270.0: drive_dbm=-10, drive_ghz=60, pout_dbm=10.453, pout_settle_db=-0.001, dc_power_idle_mw=69.839, dc_power_mw=156.74, pae_percent=7.017, load_gamma=0.5, load_gamma_deg=-90.026, drv_ce_vce_peak_v=1.0887, drv_ce_vcb_peak_v=0.3626, drv_cb_vce_peak_v=2.205, drv_cb_vcb_peak_v=1.4092, out_ce_vce_peak_v=1.473, out_ce_vcb_peak_v=0.8607, out_cb_vce_peak_v=3.4492, out_cb_vcb_peak_v=2.9206, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7284, mirror_cascode_vcb_peak_v=-0.152, mirror_reference_vce_peak_v=0.9987, drv_cbp_shift_mv=-7.5624, drv_cbp_settle_mv=-0.2785, drv_cbn_shift_mv=-7.5619, drv_cbn_settle_mv=-0.2787, out_cbp_shift_mv=-38.696, out_cbp_settle_mv=-0.3182, out_cbn_shift_mv=-38.697, out_cbn_settle_mv=-0.3204, out_cb_sag_mv=38.697 and 9 more
saturation_vswr fast_cold freq=60000000000.0 phase=315.0: drive_dbm=-10, drive_ghz=60, pout_dbm=8.3879, pout_settle_db=0.0022, dc_power_idle_mw=69.839, dc_power_mw=154.44, pae_percent=4.4024, load_gamma=0.5, load_gamma_deg=-45.021, drv_ce_vce_peak_v=1.0897, drv_ce_vcb_peak_v=0.3635, drv_cb_vce_peak_v=2.2063, drv_cb_vcb_peak_v=1.4134, out_ce_vce_peak_v=1.4769, out_ce_vcb_peak_v=0.8461, out_cb_vce_peak_v=3.6796, out_cb_vcb_peak_v=3.1682, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7279, mirror_cascode_vcb_peak_v=-0.1524, mirror_reference_vce_peak_v=0.9987, drv_cbp_shift_mv=-7.755, drv_cbp_settle_mv=-0.3015, drv_cbn_shift_mv=-7.7538, drv_cbn_settle_mv=-0.3016, out_cbp_shift_mv=-52.511, out_cbp_settle_mv=-1.0275, out_cbn_shift_mv=-52.508, out_cbn_settle_mv=-1.0265, out_cb_sag_mv=52.511 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=0.0: drive_dbm=-10, drive_ghz=64, pout_dbm=7.6484, pout_settle_db=-0.0061, dc_power_idle_mw=69.839, dc_power_mw=173.08, pae_percent=3.3043, load_gamma=0.4999, load_gamma_deg=-0.0472, drv_ce_vce_peak_v=1.1069, drv_ce_vcb_peak_v=0.3541, drv_cb_vce_peak_v=2.3475, drv_cb_vcb_peak_v=1.5894, out_ce_vce_peak_v=1.5148, out_ce_vcb_peak_v=0.9171, out_cb_vce_peak_v=3.9525, out_cb_vcb_peak_v=3.4517, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7313, mirror_cascode_vcb_peak_v=-0.149, mirror_reference_vce_peak_v=0.9991, drv_cbp_shift_mv=-7.1942, drv_cbp_settle_mv=-0.3194, drv_cbn_shift_mv=-7.1922, drv_cbn_settle_mv=-0.3192, out_cbp_shift_mv=-50.431, out_cbp_settle_mv=0.2847, out_cbn_shift_mv=-50.431, out_cbn_settle_mv=0.2847, out_cb_sag_mv=50.431 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=45.0: drive_dbm=-10, drive_ghz=64, pout_dbm=7.7615, pout_settle_db=0.0041, dc_power_idle_mw=69.839, dc_power_mw=171.01, pae_percent=3.4339, load_gamma=0.4998, load_gamma_deg=44.928, drv_ce_vce_peak_v=1.107, drv_ce_vcb_peak_v=0.3549, drv_cb_vce_peak_v=2.3515, drv_cb_vcb_peak_v=1.5946, out_ce_vce_peak_v=1.5244, out_ce_vcb_peak_v=0.9203, out_cb_vce_peak_v=3.9922, out_cb_vcb_peak_v=3.525, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7311, mirror_cascode_vcb_peak_v=-0.1492, mirror_reference_vce_peak_v=0.9991, drv_cbp_shift_mv=-7.6385, drv_cbp_settle_mv=-0.2106, drv_cbn_shift_mv=-7.6363, drv_cbn_settle_mv=-0.2105, out_cbp_shift_mv=-59.794, out_cbp_settle_mv=-1.2857, out_cbn_shift_mv=-59.794, out_cbn_settle_mv=-1.2873, out_cb_sag_mv=59.794 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=90.0: drive_dbm=-10, drive_ghz=64, pout_dbm=8.9504, pout_settle_db=-0.0016, dc_power_idle_mw=69.839, dc_power_mw=169.85, pae_percent=4.5647, load_gamma=0.5001, load_gamma_deg=89.96, drv_ce_vce_peak_v=1.1071, drv_ce_vcb_peak_v=0.356, drv_cb_vce_peak_v=2.3699, drv_cb_vcb_peak_v=1.6126, out_ce_vce_peak_v=1.5306, out_ce_vcb_peak_v=0.9359, out_cb_vce_peak_v=3.9818, out_cb_vcb_peak_v=3.5414, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7308, mirror_cascode_vcb_peak_v=-0.1495, mirror_reference_vce_peak_v=0.9991, drv_cbp_shift_mv=-7.9489, drv_cbp_settle_mv=-0.2492, drv_cbn_shift_mv=-7.9473, drv_cbn_settle_mv=-0.2492, out_cbp_shift_mv=-65.126, out_cbp_settle_mv=-0.3984, out_cbn_shift_mv=-65.128, out_cbn_settle_mv=-0.4006, out_cb_sag_mv=65.128 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=135.0: drive_dbm=-10, drive_ghz=64, pout_dbm=11.227, pout_settle_db=0.0051, dc_power_idle_mw=69.839, dc_power_mw=170.66, pae_percent=7.7142, load_gamma=0.5, load_gamma_deg=134.96, drv_ce_vce_peak_v=1.1068, drv_ce_vcb_peak_v=0.3584, drv_cb_vce_peak_v=2.41, drv_cb_vcb_peak_v=1.6508, out_ce_vce_peak_v=1.5284, out_ce_vcb_peak_v=0.9794, out_cb_vce_peak_v=3.9051, out_cb_vcb_peak_v=3.4783, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7309, mirror_cascode_vcb_peak_v=-0.1494, mirror_reference_vce_peak_v=0.9991, drv_cbp_shift_mv=-9.1011, drv_cbp_settle_mv=-0.3144, drv_cbn_shift_mv=-9.0995, drv_cbn_settle_mv=-0.3145, out_cbp_shift_mv=-61.177, out_cbp_settle_mv=-1.0276, out_cbn_shift_mv=-61.179, out_cbn_settle_mv=-1.0308, out_cb_sag_mv=61.179 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=180.0: drive_dbm=-10, drive_ghz=64, pout_dbm=13.806, pout_settle_db=0.0039, dc_power_idle_mw=69.839, dc_power_mw=179.06, pae_percent=13.361, load_gamma=0.5, load_gamma_deg=179.97, drv_ce_vce_peak_v=1.1052, drv_ce_vcb_peak_v=0.3614, drv_cb_vce_peak_v=2.448, drv_cb_vcb_peak_v=1.6818, out_ce_vce_peak_v=1.4854, out_ce_vcb_peak_v=1.006, out_cb_vce_peak_v=3.5496, out_cb_vcb_peak_v=3.0451, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7324, mirror_cascode_vcb_peak_v=-0.1479, mirror_reference_vce_peak_v=0.9992, drv_cbp_shift_mv=-10.068, drv_cbp_settle_mv=-0.3671, drv_cbn_shift_mv=-10.068, drv_cbn_settle_mv=-0.3671, out_cbp_shift_mv=-41.717, out_cbp_settle_mv=-0.9197, out_cbn_shift_mv=-41.718, out_cbn_settle_mv=-0.9198, out_cb_sag_mv=41.718 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=225.0: drive_dbm=-10, drive_ghz=64, pout_dbm=13.505, pout_settle_db=0.0003, dc_power_idle_mw=69.839, dc_power_mw=180.68, pae_percent=12.349, load_gamma=0.5, load_gamma_deg=-135.03, drv_ce_vce_peak_v=1.1042, drv_ce_vcb_peak_v=0.3587, drv_cb_vce_peak_v=2.3988, drv_cb_vcb_peak_v=1.635, out_ce_vce_peak_v=1.4657, out_ce_vcb_peak_v=0.9861, out_cb_vce_peak_v=3.2189, out_cb_vcb_peak_v=2.6969, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7331, mirror_cascode_vcb_peak_v=-0.1472, mirror_reference_vce_peak_v=0.9993, drv_cbp_shift_mv=-9.2679, drv_cbp_settle_mv=-0.2512, drv_cbn_shift_mv=-9.2683, drv_cbn_settle_mv=-0.2512, out_cbp_shift_mv=-32.696, out_cbp_settle_mv=-0.5197, out_cbn_shift_mv=-32.696, out_cbn_settle_mv=-0.5197, out_cb_sag_mv=32.696 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=270.0: drive_dbm=-10, drive_ghz=64, pout_dbm=10.765, pout_settle_db=-0.0032, dc_power_idle_mw=69.839, dc_power_mw=176.89, pae_percent=6.685, load_gamma=0.5, load_gamma_deg=-90.024, drv_ce_vce_peak_v=1.1058, drv_ce_vcb_peak_v=0.3555, drv_cb_vce_peak_v=2.3516, drv_cb_vcb_peak_v=1.5908, out_ce_vce_peak_v=1.5036, out_ce_vcb_peak_v=0.9371, out_cb_vce_peak_v=3.5901, out_cb_vcb_peak_v=3.0796, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7323, mirror_cascode_vcb_peak_v=-0.148, mirror_reference_vce_peak_v=0.9992, drv_cbp_shift_mv=-7.9643, drv_cbp_settle_mv=-0.1976, drv_cbn_shift_mv=-7.9613, drv_cbn_settle_mv=-0.1976, out_cbp_shift_mv=-35.59, out_cbp_settle_mv=-0.4591, out_cbn_shift_mv=-35.59, out_cbn_settle_mv=-0.4605, out_cb_sag_mv=35.59 and 9 more
saturation_vswr fast_cold freq=64000000000.0 phase=315.0: drive_dbm=-10, drive_ghz=64, pout_dbm=8.6118, pout_settle_db=-0.0041, dc_power_idle_mw=69.839, dc_power_mw=174.76, pae_percent=4.0993, load_gamma=0.5, load_gamma_deg=-45.018, drv_ce_vce_peak_v=1.1067, drv_ce_vcb_peak_v=0.3544, drv_cb_vce_peak_v=2.3449, drv_cb_vcb_peak_v=1.5882, out_ce_vce_peak_v=1.5156, out_ce_vcb_peak_v=0.9266, out_cb_vce_peak_v=3.83, out_cb_vcb_peak_v=3.3033, mirror_helper_vce_peak_v=1.4501, mirror_cascode_vce_peak_v=0.7318, mirror_cascode_vcb_peak_v=-0.1485, mirror_reference_vce_peak_v=0.9992, drv_cbp_shift_mv=-7.3603, drv_cbp_settle_mv=-0.1485, drv_cbn_shift_mv=-7.3573, drv_cbn_settle_mv=-0.1487, out_cbp_shift_mv=-40.004, out_cbp_settle_mv=-0.2746, out_cbn_shift_mv=-40.005, out_cbn_settle_mv=-0.275, out_cb_sag_mv=40.005 and 9 more
row output_cb_vcb_vswr, met on the schematic: 3.5414 V (at most 3.8) at fast_cold freq=64000000000.0 phase=90.0; 24 values from 2.5592 to 3.5414
row output_cb_vcb_vswr_57ghz, met on the schematic: 3.5414 V (at most 3.8) at fast_cold freq=64000000000.0 phase=90.0; 24 values from 2.5592 to 3.5414
row output_cb_vcb_vswr_64ghz, met on the schematic: 3.5414 V (at most 3.8) at fast_cold freq=64000000000.0 phase=90.0; 24 values from 2.5592 to 3.5414
row output_cb_sag_vswr, met on the schematic: 85.8252 mV (at most 100) at fast_cold freq=57000000000.0 phase=90.0; 24 values from 23.055 to 85.825
row output_cb_sag_vswr_57ghz, met on the schematic: 85.8252 mV (at most 100) at fast_cold freq=57000000000.0 phase=90.0; 24 values from 23.055 to 85.825
row output_cb_sag_vswr_64ghz, met on the schematic: 85.8252 mV (at most 100) at fast_cold freq=57000000000.0 phase=90.0; 24 values from 23.055 to 85.825
row vswr_cb_vcb_eight_phases, met on the schematic: 3.5414 V (at most 3.8) at fast_cold freq=64000000000.0 phase=90.0; 24 values from 2.5592 to 3.5414
row vswr_cb_sag_eight_phases, met on the schematic: 85.8252 mV (at most 100) at fast_cold freq=57000000000.0 phase=90.0; 24 values from 23.055 to 85.825
row vswr_spur_eight_phases, met on the schematic: -43.3638 dBc (at most -30) at fast_cold freq=60000000000.0 phase=90.0; 24 values from -120.38 to -43.364
row vswr_cbp_settling, met on the schematic: -2.0199 mV (at least -10, at most 10) at fast_cold freq=60000000000.0 phase=90.0; 24 values from -2.0199 to 0.2847
row vswr_cbn_settling, met on the schematic: -2.0129 mV (at least -10, at most 10) at fast_cold freq=60000000000.0 phase=90.0; 24 values from -2.0129 to 0.2847
```
