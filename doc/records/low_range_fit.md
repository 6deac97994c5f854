# Short-range model fit and agreement at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit 00abd16.

Command: `signoff sim sweeps/model.toml model_agreement_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 3 --out build/low_range_fit`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
model_agreement_short tt: model_gain_ss_db=28.532, model_op1db_dbm=3.7128, model_ip1db_dbm=-23.819, driver_model_center_ghz=60.253, driver_model_quality_factor=4.4379, driver_model_band_residual_db=0.0843, driver_model_gain_db=12.875, driver_model_saturation_v=1.3602, driver_model_sharpness=0.5923, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=16.152, driver_model_compression_residual_db=0.0094, driver_model_levels_fitted=5, output_model_center_ghz=60.889, output_model_quality_factor=3.9913, output_model_band_residual_db=0.03, output_model_gain_db=15.659, output_model_saturation_v=1.2386, output_model_sharpness=1.0612, output_model_linear_share=0.4974, output_model_am_pm_deg_per_db=-1.9461, output_model_compression_residual_db=0.0012, output_model_levels_fitted=13, transistor_gain_ss_db=28.527, transistor_op1db_dbm=3.6881, op1db_error_db=0.0247
model_agreement_short slow_hot: model_gain_ss_db=21.667, model_op1db_dbm=0.6233, model_ip1db_dbm=-20.044, driver_model_center_ghz=58.062, driver_model_quality_factor=3.8042, driver_model_band_residual_db=0.1147, driver_model_gain_db=8.4505, driver_model_saturation_v=0.1346, driver_model_sharpness=0.9887, driver_model_linear_share=0.795, driver_model_am_pm_deg_per_db=10.194, driver_model_compression_residual_db=0.0001, driver_model_levels_fitted=5, output_model_center_ghz=58.125, output_model_quality_factor=4.054, output_model_band_residual_db=0.0258, output_model_gain_db=13.222, output_model_saturation_v=1.0877, output_model_sharpness=1.0324, output_model_linear_share=0.2975, output_model_am_pm_deg_per_db=-0.6217, output_model_compression_residual_db=0.0006, output_model_levels_fitted=12, transistor_gain_ss_db=21.671, transistor_op1db_dbm=0.6237, op1db_error_db=0.0005
model_agreement_short slow_cold: model_gain_ss_db=27.348, model_op1db_dbm=3.2086, model_ip1db_dbm=-23.14, driver_model_center_ghz=58.308, driver_model_quality_factor=4.1041, driver_model_band_residual_db=0.1361, driver_model_gain_db=11.763, driver_model_saturation_v=0.1714, driver_model_sharpness=1.9873, driver_model_linear_share=0.7178, driver_model_am_pm_deg_per_db=11.895, driver_model_compression_residual_db=0.0356, driver_model_levels_fitted=7, output_model_center_ghz=58.819, output_model_quality_factor=3.9885, output_model_band_residual_db=0.0344, output_model_gain_db=15.589, output_model_saturation_v=1.2036, output_model_sharpness=1.0964, output_model_linear_share=0.3667, output_model_am_pm_deg_per_db=-1.4595, output_model_compression_residual_db=0.0012, output_model_levels_fitted=10, transistor_gain_ss_db=27.351, transistor_op1db_dbm=2.6892, op1db_error_db=0.5194
model_agreement_short fast_cold: model_gain_ss_db=32.252, model_op1db_dbm=8.2725, model_ip1db_dbm=-22.979, driver_model_center_ghz=62.883, driver_model_quality_factor=4.8318, driver_model_band_residual_db=0.0846, driver_model_gain_db=15.462, driver_model_saturation_v=0.1541, driver_model_sharpness=2.1819, driver_model_linear_share=0.5893, driver_model_am_pm_deg_per_db=-0.9476, driver_model_compression_residual_db=0.0441, driver_model_levels_fitted=7, output_model_center_ghz=63.641, output_model_quality_factor=3.876, output_model_band_residual_db=0.0208, output_model_gain_db=16.784, output_model_saturation_v=1.0587, output_model_sharpness=1.1159, output_model_linear_share=0.8089, output_model_am_pm_deg_per_db=-7.2084, output_model_compression_residual_db=0.0143, output_model_levels_fitted=15, transistor_gain_ss_db=32.244, transistor_op1db_dbm=8.2966, op1db_error_db=0.0241
row model_op1db_agreement_short, met on the schematic: 0.5194 dB (at most 1) at slow_cold; 4 values from 0.0005 to 0.5194
```
