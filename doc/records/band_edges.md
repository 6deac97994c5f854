# Model and transistors at the band edges, long range

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_edges.csv, written by sweeps/band_csv.py from the same run.

Run on commit 0754be6.

Command: `signoff sim sweeps/model.toml band_edges_long --corner slow_hot,fast_cold --samples 0 -j 2 --out build/band_edges`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
band_edges_long slow_hot: model_gain_ss_db=28.057, model_op1db_dbm=6.0765, model_ip1db_dbm=-20.98, driver_model_center_ghz=56.803, driver_model_quality_factor=3.5194, driver_model_band_residual_db=0.186, driver_model_gain_db=11.059, driver_model_saturation_v=0.1021, driver_model_sharpness=2.0969, driver_model_linear_share=0.8139, driver_model_am_pm_deg_per_db=5.5337, driver_model_compression_residual_db=0.0031, driver_model_levels_fitted=5, output_model_center_ghz=58.275, output_model_quality_factor=4.116, output_model_band_residual_db=0.0173, output_model_gain_db=17.002, output_model_saturation_v=2.0072, output_model_sharpness=1.2889, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.5332, output_model_compression_residual_db=0.0178, output_model_levels_fitted=13, driver_model_saturation_exponent=9.8885, driver_model_saturation_curvature=47.188, driver_model_edges_bounded=1, driver_model_saturation_57ghz_v=0.0697, driver_model_saturation_64ghz_v=0.2331, output_model_saturation_exponent=-2.0488, output_model_saturation_curvature=1.989 and 18 more
band_edges_long fast_cold: model_gain_ss_db=37.753, model_op1db_dbm=9.575, model_ip1db_dbm=-27.178, driver_model_center_ghz=62.505, driver_model_quality_factor=4.2021, driver_model_band_residual_db=0.1458, driver_model_gain_db=18.158, driver_model_saturation_v=0.1026, driver_model_sharpness=4.0071, driver_model_linear_share=0.5677, driver_model_am_pm_deg_per_db=-8.3269, driver_model_compression_residual_db=0.0042, driver_model_levels_fitted=4, output_model_center_ghz=63.51, output_model_quality_factor=3.7514, output_model_band_residual_db=0.0147, output_model_gain_db=19.59, output_model_saturation_v=1.8713, output_model_sharpness=5.552, output_model_linear_share=0.2515, output_model_am_pm_deg_per_db=-27.087, output_model_compression_residual_db=0.0021, output_model_levels_fitted=5, driver_model_saturation_exponent=-4.6558, driver_model_saturation_curvature=38.015, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.1436, driver_model_saturation_64ghz_v=0.089, output_model_saturation_exponent=-1.2518, output_model_saturation_curvature=-2.0283 and 18 more
row model_op1db_band_edges_long, met on the schematic: 0.82 dB (at most 1) at slow_hot; 2 values from 0.3531 to 0.82
```
