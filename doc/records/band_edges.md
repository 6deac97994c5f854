# Model and transistors at the band edges, long range

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_edges.csv, written by sweeps/band_csv.py from the same run.

Run on commit 00abd16.

Command: `signoff sim sweeps/model.toml band_edges_long --corner slow_hot,fast_cold --samples 0 -j 2 --out build/band_edges`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
band_edges_long slow_hot: model_gain_ss_db=28.057, model_op1db_dbm=6.072, model_ip1db_dbm=-20.985, driver_model_center_ghz=56.803, driver_model_quality_factor=3.5194, driver_model_band_residual_db=0.186, driver_model_gain_db=11.059, driver_model_saturation_v=0.1021, driver_model_sharpness=2.0891, driver_model_linear_share=0.8138, driver_model_am_pm_deg_per_db=5.5286, driver_model_compression_residual_db=0.0031, driver_model_levels_fitted=5, output_model_center_ghz=58.275, output_model_quality_factor=4.116, output_model_band_residual_db=0.0173, output_model_gain_db=17.002, output_model_saturation_v=2.0078, output_model_sharpness=1.2878, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.5397, output_model_compression_residual_db=0.0179, output_model_levels_fitted=13, driver_model_saturation_exponent=9.3004, driver_model_saturation_curvature=56.364, driver_model_edges_bounded=1, driver_model_saturation_57ghz_v=0.0736, driver_model_saturation_64ghz_v=0.2331, output_model_saturation_exponent=-2.051, output_model_saturation_curvature=2.0077 and 18 more
band_edges_long fast_cold: model_gain_ss_db=37.753, model_op1db_dbm=9.5742, model_ip1db_dbm=-27.179, driver_model_center_ghz=62.505, driver_model_quality_factor=4.2021, driver_model_band_residual_db=0.1458, driver_model_gain_db=18.158, driver_model_saturation_v=0.1025, driver_model_sharpness=4.0275, driver_model_linear_share=0.568, driver_model_am_pm_deg_per_db=-8.3275, driver_model_compression_residual_db=0.004, driver_model_levels_fitted=4, output_model_center_ghz=63.51, output_model_quality_factor=3.7514, output_model_band_residual_db=0.0147, output_model_gain_db=19.59, output_model_saturation_v=1.8706, output_model_sharpness=5.5583, output_model_linear_share=0.2523, output_model_am_pm_deg_per_db=-27.079, output_model_compression_residual_db=0.0023, output_model_levels_fitted=5, driver_model_saturation_exponent=-4.6566, driver_model_saturation_curvature=37.956, driver_model_edges_bounded=0, driver_model_saturation_57ghz_v=0.1435, driver_model_saturation_64ghz_v=0.0889, output_model_saturation_exponent=-1.2534, output_model_saturation_curvature=-2.0114 and 18 more
row model_op1db_band_edges_long, met on the schematic: 0.6831 dB (at most 1) at slow_hot; 2 values from 0.3551 to 0.6831
```
