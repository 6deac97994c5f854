# Saturated drive into a 3:1 load at eight phases, fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/saturation.toml saturation_vswr --corner fast_cold --at phase=0,45,90,135,180,225,270,315 --samples 0 --out build/saturation_phases`

Exit status: 1. Rows not met or not measured: 5.

```
saturation_vswr fast_cold phase=0.0: drive_dbm=-10, pout_dbm=7.7258, pout_settle_db=-0.0055, load_gamma=0.5, load_gamma_deg=-0.0135, drv_ce_vce_peak_v=1.0986, drv_ce_vcb_peak_v=0.3738, drv_cb_vce_peak_v=2.496, drv_cb_vcb_peak_v=1.7264, out_ce_vce_peak_v=1.4666, out_ce_vcb_peak_v=0.8395, out_cb_vce_peak_v=3.77, out_cb_vcb_peak_v=3.198, mirror_helper_vce_peak_v=1.4638, mirror_cascode_vce_peak_v=0.7276, mirror_cascode_vcb_peak_v=-0.1527, mirror_reference_vce_peak_v=0.9993, drv_cbp_shift_mv=-7.9033, drv_cbp_settle_mv=-0.3255, drv_cbn_shift_mv=-7.9027, drv_cbn_settle_mv=-0.3253, out_cbp_shift_mv=-140.7, out_cbp_settle_mv=0.0197, out_cbn_shift_mv=-140.7, out_cbn_settle_mv=0.0184, drv_cb_base_ua=1.654, out_cb_base_ua=-7.6666, spur_dbc=-57.473, spur_ghz=82.25
saturation_vswr fast_cold phase=45.0: drive_dbm=-10, pout_dbm=8.0916, pout_settle_db=-0.003, load_gamma=0.5, load_gamma_deg=44.981, drv_ce_vce_peak_v=1.0981, drv_ce_vcb_peak_v=0.3746, drv_cb_vce_peak_v=2.5178, drv_cb_vcb_peak_v=1.7479, out_ce_vce_peak_v=1.4721, out_ce_vcb_peak_v=0.8472, out_cb_vce_peak_v=3.8908, out_cb_vcb_peak_v=3.3608, mirror_helper_vce_peak_v=1.4587, mirror_cascode_vce_peak_v=0.7274, mirror_cascode_vcb_peak_v=-0.1529, mirror_reference_vce_peak_v=0.9993, drv_cbp_shift_mv=-8.2708, drv_cbp_settle_mv=-0.3563, drv_cbn_shift_mv=-8.27, drv_cbn_settle_mv=-0.3563, out_cbp_shift_mv=-190.78, out_cbp_settle_mv=-0.3234, out_cbn_shift_mv=-190.78, out_cbn_settle_mv=-0.3258, drv_cb_base_ua=1.6542, out_cb_base_ua=48.264, spur_dbc=-53.081, spur_ghz=50.75
saturation_vswr fast_cold phase=90.0: drive_dbm=-10, pout_dbm=9.7314, pout_settle_db=0.053, load_gamma=0.5, load_gamma_deg=89.977, drv_ce_vce_peak_v=1.0947, drv_ce_vcb_peak_v=0.3754, drv_cb_vce_peak_v=2.5544, drv_cb_vcb_peak_v=1.7814, out_ce_vce_peak_v=1.4874, out_ce_vcb_peak_v=0.8664, out_cb_vce_peak_v=4.0313, out_cb_vcb_peak_v=3.5709, mirror_helper_vce_peak_v=1.451, mirror_cascode_vce_peak_v=0.7277, mirror_cascode_vcb_peak_v=-0.1527, mirror_reference_vce_peak_v=0.9994, drv_cbp_shift_mv=-9.087, drv_cbp_settle_mv=-0.4547, drv_cbn_shift_mv=-9.0868, drv_cbn_settle_mv=-0.4546, out_cbp_shift_mv=-274.8, out_cbp_settle_mv=-10.829, out_cbn_shift_mv=-274.8, out_cbn_settle_mv=-10.829, drv_cb_base_ua=1.8179, out_cb_base_ua=126.02, spur_dbc=-79.521, spur_ghz=51.75
saturation_vswr fast_cold phase=135.0: drive_dbm=-10, pout_dbm=12.169, pout_settle_db=0.122, load_gamma=0.5, load_gamma_deg=134.97, drv_ce_vce_peak_v=1.0869, drv_ce_vcb_peak_v=0.3747, drv_cb_vce_peak_v=2.5806, drv_cb_vcb_peak_v=1.8017, out_ce_vce_peak_v=1.5038, out_ce_vcb_peak_v=0.9089, out_cb_vce_peak_v=4.0304, out_cb_vcb_peak_v=3.5827, mirror_helper_vce_peak_v=1.4503, mirror_cascode_vce_peak_v=0.729, mirror_cascode_vcb_peak_v=-0.1513, mirror_reference_vce_peak_v=0.9994, drv_cbp_shift_mv=-9.7897, drv_cbp_settle_mv=-0.498, drv_cbn_shift_mv=-9.7895, drv_cbn_settle_mv=-0.4979, out_cbp_shift_mv=-289.94, out_cbp_settle_mv=-23.349, out_cbn_shift_mv=-289.94, out_cbn_settle_mv=-23.346, drv_cb_base_ua=2.7564, out_cb_base_ua=210.73, spur_dbc=-57.695, spur_ghz=99.5
saturation_vswr fast_cold phase=180.0: ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
saturation_vswr fast_cold phase=225.0: drive_dbm=-10, pout_dbm=13.359, pout_settle_db=0.0355, load_gamma=0.4999, load_gamma_deg=-135.03, drv_ce_vce_peak_v=1.0857, drv_ce_vcb_peak_v=0.369, drv_cb_vce_peak_v=2.4025, drv_cb_vcb_peak_v=1.613, out_ce_vce_peak_v=1.4755, out_ce_vcb_peak_v=0.8872, out_cb_vce_peak_v=3.0019, out_cb_vcb_peak_v=2.4442, mirror_helper_vce_peak_v=1.4503, mirror_cascode_vce_peak_v=0.7296, mirror_cascode_vcb_peak_v=-0.1508, mirror_reference_vce_peak_v=0.9993, drv_cbp_shift_mv=-8.8951, drv_cbp_settle_mv=-0.3327, drv_cbn_shift_mv=-8.8953, drv_cbn_settle_mv=-0.3327, out_cbp_shift_mv=-77.04, out_cbp_settle_mv=-6.7602, out_cbn_shift_mv=-77.041, out_cbn_settle_mv=-6.7601, drv_cb_base_ua=2.9284, out_cb_base_ua=58.562, spur_dbc=-68.488, spur_ghz=46.25
saturation_vswr fast_cold phase=270.0: drive_dbm=-10, pout_dbm=10.458, pout_settle_db=0.0076, load_gamma=0.5, load_gamma_deg=-90.026, drv_ce_vce_peak_v=1.0939, drv_ce_vcb_peak_v=0.3715, drv_cb_vce_peak_v=2.4385, drv_cb_vcb_peak_v=1.6594, out_ce_vce_peak_v=1.4716, out_ce_vcb_peak_v=0.8587, out_cb_vce_peak_v=3.4985, out_cb_vcb_peak_v=2.7377, mirror_helper_vce_peak_v=1.4503, mirror_cascode_vce_peak_v=0.7284, mirror_cascode_vcb_peak_v=-0.1519, mirror_reference_vce_peak_v=0.9992, drv_cbp_shift_mv=-8.4245, drv_cbp_settle_mv=-0.3449, drv_cbn_shift_mv=-8.4241, drv_cbn_settle_mv=-0.345, out_cbp_shift_mv=-66.833, out_cbp_settle_mv=-2.0407, out_cbn_shift_mv=-66.835, out_cbn_settle_mv=-2.0425, drv_cb_base_ua=2.5725, out_cb_base_ua=-39.623, spur_dbc=-58.437, spur_ghz=36
saturation_vswr fast_cold phase=315.0: drive_dbm=-10, pout_dbm=8.4905, pout_settle_db=0.0063, load_gamma=0.5, load_gamma_deg=-45.021, drv_ce_vce_peak_v=1.0974, drv_ce_vcb_peak_v=0.3727, drv_cb_vce_peak_v=2.4785, drv_cb_vcb_peak_v=1.7004, out_ce_vce_peak_v=1.4647, out_ce_vcb_peak_v=0.841, out_cb_vce_peak_v=3.6959, out_cb_vcb_peak_v=3.0142, mirror_helper_vce_peak_v=1.4604, mirror_cascode_vce_peak_v=0.728, mirror_cascode_vcb_peak_v=-0.1524, mirror_reference_vce_peak_v=0.9992, drv_cbp_shift_mv=-7.922, drv_cbp_settle_mv=-0.3418, drv_cbn_shift_mv=-7.9214, drv_cbn_settle_mv=-0.3417, out_cbp_shift_mv=-99.634, out_cbp_settle_mv=-2.1359, out_cbn_shift_mv=-99.629, out_cbn_settle_mv=-2.1311, drv_cb_base_ua=1.7325, out_cb_base_ua=-50.126, spur_dbc=-53.608, spur_ghz=81.75
row output_cb_vcb_vswr, not measured: 1 of 8 runs gave no value: at fast_cold phase=180.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
row vswr_cb_vcb_eight_phases, not measured: 1 of 8 runs gave no value: at fast_cold phase=180.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
row vswr_spur_eight_phases, not measured: 1 of 8 runs gave no value: at fast_cold phase=180.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
row vswr_cbp_settling, not measured: 1 of 8 runs gave no value: at fast_cold phase=180.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
row vswr_cbn_settling, not measured: 1 of 8 runs gave no value: at fast_cold phase=180.0, ngspice had not finished after 10 minutes (patience = 3 triples every time-out); see build/saturation_phases/spec/saturation_vswr/fast_cold_phase_180.0/run.log
```
