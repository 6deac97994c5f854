# Short-range model fit and agreement at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit 0754be6.

Command: `signoff sim sweeps/model.toml model_agreement_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 -j 4 --out build/low_range_fit`

Result: passed. Exit status: 0. Rows not met or not measured: 0.

```
model_agreement_short tt: model_gain_ss_db=28.532, model_op1db_dbm=3.7221, model_ip1db_dbm=-23.81, driver_model_center_ghz=60.253, driver_model_quality_factor=4.4379, driver_model_band_residual_db=0.0843, driver_model_gain_db=12.875, driver_model_saturation_v=1.3422, driver_model_sharpness=0.595, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=16.159, driver_model_compression_residual_db=0.0096, driver_model_levels_fitted=5, output_model_center_ghz=60.889, output_model_quality_factor=3.9913, output_model_band_residual_db=0.03, output_model_gain_db=15.659, output_model_saturation_v=1.2199, output_model_sharpness=1.0702, output_model_linear_share=0.5059, output_model_am_pm_deg_per_db=-1.9447, output_model_compression_residual_db=0.0008, output_model_levels_fitted=13, transistor_gain_ss_db=28.527, transistor_op1db_dbm=3.6867, op1db_error_db=0.0354
model_agreement_short slow_hot: model_gain_ss_db=21.667, model_op1db_dbm=0.6251, model_ip1db_dbm=-20.042, driver_model_center_ghz=58.062, driver_model_quality_factor=3.8042, driver_model_band_residual_db=0.1147, driver_model_gain_db=8.4505, driver_model_saturation_v=0.1361, driver_model_sharpness=0.9847, driver_model_linear_share=0.7926, driver_model_am_pm_deg_per_db=10.196, driver_model_compression_residual_db=0.0001, driver_model_levels_fitted=5, output_model_center_ghz=58.125, output_model_quality_factor=4.054, output_model_band_residual_db=0.0258, output_model_gain_db=13.222, output_model_saturation_v=1.078, output_model_sharpness=1.0358, output_model_linear_share=0.3051, output_model_am_pm_deg_per_db=-0.6195, output_model_compression_residual_db=0.0004, output_model_levels_fitted=12, transistor_gain_ss_db=21.671, transistor_op1db_dbm=0.6234, op1db_error_db=0.0017
model_agreement_short slow_cold: model_gain_ss_db=27.348, model_op1db_dbm=3.2111, model_ip1db_dbm=-23.137, driver_model_center_ghz=58.308, driver_model_quality_factor=4.1041, driver_model_band_residual_db=0.1361, driver_model_gain_db=11.763, driver_model_saturation_v=0.1714, driver_model_sharpness=1.9876, driver_model_linear_share=0.7178, driver_model_am_pm_deg_per_db=11.884, driver_model_compression_residual_db=0.0353, driver_model_levels_fitted=7, output_model_center_ghz=58.819, output_model_quality_factor=3.9885, output_model_band_residual_db=0.0344, output_model_gain_db=15.589, output_model_saturation_v=1.1822, output_model_sharpness=1.1052, output_model_linear_share=0.3806, output_model_am_pm_deg_per_db=-1.4567, output_model_compression_residual_db=0.0009, output_model_levels_fitted=10, transistor_gain_ss_db=27.351, transistor_op1db_dbm=2.6889, op1db_error_db=0.5222
model_agreement_short fast_cold: model_gain_ss_db=32.252, model_op1db_dbm=8.3451, model_ip1db_dbm=-22.907, driver_model_center_ghz=62.883, driver_model_quality_factor=4.8318, driver_model_band_residual_db=0.0846, driver_model_gain_db=15.462, driver_model_saturation_v=0.1512, driver_model_sharpness=2.3002, driver_model_linear_share=0.6032, driver_model_am_pm_deg_per_db=-0.9377, driver_model_compression_residual_db=0.0395, driver_model_levels_fitted=7, output_model_center_ghz=63.641, output_model_quality_factor=3.876, output_model_band_residual_db=0.0208, output_model_gain_db=16.784, output_model_saturation_v=1.0277, output_model_sharpness=1.1571, output_model_linear_share=0.8146, output_model_am_pm_deg_per_db=-7.2835, output_model_compression_residual_db=0.0141, output_model_levels_fitted=15, transistor_gain_ss_db=32.244, transistor_op1db_dbm=8.3518, op1db_error_db=0.0068
row model_op1db_agreement_short, met on the schematic: 0.5222 dB (at most 1) at slow_cold; 4 values from 0.0017 to 0.5222
```
