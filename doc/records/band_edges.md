# Model and transistors at the band edges, long range

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_edges.csv, written by sweeps/band_csv.py from the same run.

Run on commit b9c5fad.

Command: `signoff sim sweeps/model.toml band_edges_long --corner slow_hot,fast_cold --samples 0 -j 2 --out build/band_edges`

Result: failed. Exit status: 1. Rows not met or not measured: 1.

```
band_edges_long slow_hot: model_gain_ss_db=28.057, model_op1db_dbm=6.0765, model_ip1db_dbm=-20.98, driver_model_center_ghz=56.803, driver_model_quality_factor=3.5194, driver_model_band_residual_db=0.186, driver_model_gain_db=11.059, driver_model_saturation_v=0.1021, driver_model_sharpness=2.0969, driver_model_linear_share=0.8139, driver_model_am_pm_deg_per_db=5.5337, driver_model_compression_residual_db=0.0031, driver_model_levels_fitted=5, output_model_center_ghz=58.275, output_model_quality_factor=4.116, output_model_band_residual_db=0.0173, output_model_gain_db=17.002, output_model_saturation_v=2.0072, output_model_sharpness=1.2889, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.5332, output_model_compression_residual_db=0.0178, output_model_levels_fitted=13, driver_model_saturation_exponent=8.9411, driver_model_saturation_misfit_db=1.0829, output_model_saturation_exponent=-1.9955, output_model_saturation_misfit_db=0.0576, model_gain_ss_57ghz_db=28.764, transistor_gain_ss_57ghz_db=29.333, model_constant_saturation_op1db_57ghz_dbm=6.1078 and 10 more
band_edges_long fast_cold: model_gain_ss_db=37.753, model_op1db_dbm=9.575, model_ip1db_dbm=-27.178, driver_model_center_ghz=62.505, driver_model_quality_factor=4.2021, driver_model_band_residual_db=0.1458, driver_model_gain_db=18.158, driver_model_saturation_v=0.1026, driver_model_sharpness=4.0071, driver_model_linear_share=0.5677, driver_model_am_pm_deg_per_db=-8.3269, driver_model_compression_residual_db=0.0042, driver_model_levels_fitted=4, output_model_center_ghz=63.51, output_model_quality_factor=3.7514, output_model_band_residual_db=0.0147, output_model_gain_db=19.59, output_model_saturation_v=1.8713, output_model_sharpness=5.552, output_model_linear_share=0.2515, output_model_am_pm_deg_per_db=-27.087, output_model_compression_residual_db=0.0021, output_model_levels_fitted=5, driver_model_saturation_exponent=-3.8902, driver_model_saturation_misfit_db=1.074, output_model_saturation_exponent=-1.2816, output_model_saturation_misfit_db=0.0561, model_gain_ss_57ghz_db=34.717, transistor_gain_ss_57ghz_db=34.587, model_constant_saturation_op1db_57ghz_dbm=9.1026 and 10 more
row model_op1db_band_edges_long, missed on the schematic: 1.0811 dB (at most 1) at slow_hot; 2 values from 0.0705 to 1.0811, 1 outside
```
