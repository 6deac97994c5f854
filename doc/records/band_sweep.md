# Model OP1dB from 57 to 64 GHz in both ranges at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_sweep.csv, written by sweeps/band_csv.py from the same run.

Run on commit 0754be6.

Command: `signoff sim sweeps/model.toml band_sweep_long band_sweep_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 8 --out build/band_sweep`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
band_sweep_long tt: model_gain_ss_db=34.544, model_op1db_dbm=7.7858, model_ip1db_dbm=-25.758, driver_model_center_ghz=59.482, driver_model_quality_factor=4.1061, driver_model_band_residual_db=0.1335, driver_model_gain_db=15.673, driver_model_saturation_v=0.0911, driver_model_sharpness=4.0057, driver_model_linear_share=0.6419, driver_model_am_pm_deg_per_db=-1.1458, driver_model_compression_residual_db=0.0023, driver_model_levels_fitted=5, output_model_center_ghz=60.914, output_model_quality_factor=3.9642, output_model_band_residual_db=0.0081, output_model_gain_db=18.87, output_model_saturation_v=2.016, output_model_sharpness=1.9107, output_model_linear_share=0, output_model_am_pm_deg_per_db=-11.973, output_model_compression_residual_db=0.051, output_model_levels_fitted=12, driver_model_saturation_exponent=0.7515, driver_model_saturation_curvature=84.372, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.1093, driver_model_saturation_64ghz_v=0.1351, output_model_saturation_exponent=-1.5841, output_model_saturation_curvature=4.56 and 12 more
band_sweep_long slow_hot: model_gain_ss_db=28.057, model_op1db_dbm=6.0765, model_ip1db_dbm=-20.98, driver_model_center_ghz=56.803, driver_model_quality_factor=3.5194, driver_model_band_residual_db=0.186, driver_model_gain_db=11.059, driver_model_saturation_v=0.1021, driver_model_sharpness=2.0969, driver_model_linear_share=0.8139, driver_model_am_pm_deg_per_db=5.5337, driver_model_compression_residual_db=0.0031, driver_model_levels_fitted=5, output_model_center_ghz=58.275, output_model_quality_factor=4.116, output_model_band_residual_db=0.0173, output_model_gain_db=17.002, output_model_saturation_v=2.0072, output_model_sharpness=1.2889, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.5332, output_model_compression_residual_db=0.0178, output_model_levels_fitted=13, driver_model_saturation_exponent=9.8885, driver_model_saturation_curvature=47.188, driver_model_edges_bounded=1, driver_model_saturation_57ghz_v=0.0697, driver_model_saturation_64ghz_v=0.2331, output_model_saturation_exponent=-2.0488, output_model_saturation_curvature=1.989 and 12 more
band_sweep_long slow_cold: model_gain_ss_db=32.545, model_op1db_dbm=7.6176, model_ip1db_dbm=-23.928, driver_model_center_ghz=57.683, driver_model_quality_factor=3.9024, driver_model_band_residual_db=0.1886, driver_model_gain_db=14.179, driver_model_saturation_v=0.0944, driver_model_sharpness=4.2446, driver_model_linear_share=0.7465, driver_model_am_pm_deg_per_db=2.8103, driver_model_compression_residual_db=0.0035, driver_model_levels_fitted=5, output_model_center_ghz=58.852, output_model_quality_factor=3.9891, output_model_band_residual_db=0.0168, output_model_gain_db=18.369, output_model_saturation_v=2.0741, output_model_sharpness=1.6405, output_model_linear_share=0, output_model_am_pm_deg_per_db=-6.6639, output_model_compression_residual_db=0.0455, output_model_levels_fitted=13, driver_model_saturation_exponent=10.068, driver_model_saturation_curvature=151.78, driver_model_edges_bounded=1, driver_model_saturation_57ghz_v=0.0838, driver_model_saturation_64ghz_v=0.3347, output_model_saturation_exponent=-1.427, output_model_saturation_curvature=0.7853 and 12 more
band_sweep_long fast_cold: model_gain_ss_db=37.753, model_op1db_dbm=9.575, model_ip1db_dbm=-27.178, driver_model_center_ghz=62.505, driver_model_quality_factor=4.2021, driver_model_band_residual_db=0.1458, driver_model_gain_db=18.158, driver_model_saturation_v=0.1026, driver_model_sharpness=4.0071, driver_model_linear_share=0.5677, driver_model_am_pm_deg_per_db=-8.3269, driver_model_compression_residual_db=0.0042, driver_model_levels_fitted=4, output_model_center_ghz=63.51, output_model_quality_factor=3.7514, output_model_band_residual_db=0.0147, output_model_gain_db=19.59, output_model_saturation_v=1.8713, output_model_sharpness=5.552, output_model_linear_share=0.2515, output_model_am_pm_deg_per_db=-27.087, output_model_compression_residual_db=0.0021, output_model_levels_fitted=5, driver_model_saturation_exponent=-4.6558, driver_model_saturation_curvature=38.015, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.1436, driver_model_saturation_64ghz_v=0.089, output_model_saturation_exponent=-1.2518, output_model_saturation_curvature=-2.0283 and 12 more
band_sweep_short tt: model_gain_ss_db=28.532, model_op1db_dbm=3.7221, model_ip1db_dbm=-23.81, driver_model_center_ghz=60.253, driver_model_quality_factor=4.4379, driver_model_band_residual_db=0.0843, driver_model_gain_db=12.875, driver_model_saturation_v=1.3422, driver_model_sharpness=0.595, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=16.159, driver_model_compression_residual_db=0.0096, driver_model_levels_fitted=5, output_model_center_ghz=60.889, output_model_quality_factor=3.9913, output_model_band_residual_db=0.03, output_model_gain_db=15.659, output_model_saturation_v=1.2199, output_model_sharpness=1.0702, output_model_linear_share=0.5059, output_model_am_pm_deg_per_db=-1.9447, output_model_compression_residual_db=0.0008, output_model_levels_fitted=13, driver_model_saturation_exponent=16.438, driver_model_saturation_curvature=82.285, driver_model_edges_bounded=1, driver_model_saturation_57ghz_v=0.7188, driver_model_saturation_64ghz_v=5.3814, output_model_saturation_exponent=-0.6221, output_model_saturation_curvature=-16.267 and 12 more
band_sweep_short slow_hot: model_gain_ss_db=21.667, model_op1db_dbm=0.6251, model_ip1db_dbm=-20.042, driver_model_center_ghz=58.062, driver_model_quality_factor=3.8042, driver_model_band_residual_db=0.1147, driver_model_gain_db=8.4505, driver_model_saturation_v=0.1361, driver_model_sharpness=0.9847, driver_model_linear_share=0.7926, driver_model_am_pm_deg_per_db=10.196, driver_model_compression_residual_db=0.0001, driver_model_levels_fitted=5, output_model_center_ghz=58.125, output_model_quality_factor=4.054, output_model_band_residual_db=0.0258, output_model_gain_db=13.222, output_model_saturation_v=1.078, output_model_sharpness=1.0358, output_model_linear_share=0.3051, output_model_am_pm_deg_per_db=-0.6195, output_model_compression_residual_db=0.0004, output_model_levels_fitted=12, driver_model_saturation_exponent=6.6666, driver_model_saturation_curvature=-94.458, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.0758, driver_model_saturation_64ghz_v=0.1416, output_model_saturation_exponent=-1.3539, output_model_saturation_curvature=-11.871 and 12 more
band_sweep_short slow_cold: model_gain_ss_db=27.348, model_op1db_dbm=3.2111, model_ip1db_dbm=-23.137, driver_model_center_ghz=58.308, driver_model_quality_factor=4.1041, driver_model_band_residual_db=0.1361, driver_model_gain_db=11.763, driver_model_saturation_v=0.1714, driver_model_sharpness=1.9876, driver_model_linear_share=0.7178, driver_model_am_pm_deg_per_db=11.884, driver_model_compression_residual_db=0.0353, driver_model_levels_fitted=7, output_model_center_ghz=58.819, output_model_quality_factor=3.9885, output_model_band_residual_db=0.0344, output_model_gain_db=15.589, output_model_saturation_v=1.1822, output_model_sharpness=1.1052, output_model_linear_share=0.3806, output_model_am_pm_deg_per_db=-1.4567, output_model_compression_residual_db=0.0009, output_model_levels_fitted=10, driver_model_saturation_exponent=8.0905, driver_model_saturation_curvature=-12.136, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.1099, driver_model_saturation_64ghz_v=0.2736, output_model_saturation_exponent=-1.3044, output_model_saturation_curvature=-12.315 and 12 more
band_sweep_short fast_cold: model_gain_ss_db=32.252, model_op1db_dbm=8.3451, model_ip1db_dbm=-22.907, driver_model_center_ghz=62.883, driver_model_quality_factor=4.8318, driver_model_band_residual_db=0.0846, driver_model_gain_db=15.462, driver_model_saturation_v=0.1512, driver_model_sharpness=2.3002, driver_model_linear_share=0.6032, driver_model_am_pm_deg_per_db=-0.9377, driver_model_compression_residual_db=0.0395, driver_model_levels_fitted=7, output_model_center_ghz=63.641, output_model_quality_factor=3.876, output_model_band_residual_db=0.0208, output_model_gain_db=16.784, output_model_saturation_v=1.0277, output_model_sharpness=1.1571, output_model_linear_share=0.8146, output_model_am_pm_deg_per_db=-7.2835, output_model_compression_residual_db=0.0141, output_model_levels_fitted=15, driver_model_saturation_exponent=-5.0037, driver_model_saturation_curvature=72.065, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.2354, driver_model_saturation_64ghz_v=0.1475, output_model_saturation_exponent=-2.4503, output_model_saturation_curvature=-11.676 and 12 more
row model_op1db_band_long, met on the schematic: 5.561 dBm (at least 5) at slow_hot; 4 values from 5.561 to 8.8078
row model_op1db_band_short, met on the schematic: -0.574 dBm (at least -1) at slow_hot; 4 values from -0.574 to 7.6569
```
