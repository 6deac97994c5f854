# Short-range model fit and agreement at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/model.toml model_agreement_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --out build/low_range_fit`

Exit status: 0. Rows not met or not measured: 0.

```
model_agreement_short tt: model_gain_ss_db=29.344, model_op1db_dbm=4.0176, model_ip1db_dbm=-24.326, driver_model_center_ghz=60.547, driver_model_quality_factor=5.4729, driver_model_band_residual_db=0.4328, driver_model_gain_db=13.698, driver_model_saturation_v=0.8426, driver_model_sharpness=0.7488, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=20.085, driver_model_compression_residual_db=0.0182, driver_model_levels_fitted=5, output_model_center_ghz=61.254, output_model_quality_factor=3.935, output_model_band_residual_db=0.0276, output_model_gain_db=15.645, output_model_saturation_v=1.205, output_model_sharpness=1.0661, output_model_linear_share=0.522, output_model_am_pm_deg_per_db=-1.6447, output_model_compression_residual_db=0.0006, output_model_levels_fitted=6, transistor_gain_ss_db=29.338, transistor_op1db_dbm=3.8291, op1db_error_db=0.1885
model_agreement_short slow_hot: model_gain_ss_db=22.239, model_op1db_dbm=0.4624, model_ip1db_dbm=-20.777, driver_model_center_ghz=58.35, driver_model_quality_factor=4.3057, driver_model_band_residual_db=0.3045, driver_model_gain_db=8.8564, driver_model_saturation_v=0.1148, driver_model_sharpness=1.0375, driver_model_linear_share=0.7774, driver_model_am_pm_deg_per_db=8.5956, driver_model_compression_residual_db=0.0002, driver_model_levels_fitted=7, output_model_center_ghz=58.484, output_model_quality_factor=4.0242, output_model_band_residual_db=0.0258, output_model_gain_db=13.387, output_model_saturation_v=1.0815, output_model_sharpness=1.0422, output_model_linear_share=0.3062, output_model_am_pm_deg_per_db=-0.7156, output_model_compression_residual_db=0.0003, output_model_levels_fitted=5, transistor_gain_ss_db=22.242, transistor_op1db_dbm=0.3774, op1db_error_db=0.085
model_agreement_short slow_cold: model_gain_ss_db=28.078, model_op1db_dbm=2.637, model_ip1db_dbm=-24.441, driver_model_center_ghz=58.529, driver_model_quality_factor=4.7807, driver_model_band_residual_db=0.3656, driver_model_gain_db=12.361, driver_model_saturation_v=1.7121, driver_model_sharpness=0.5446, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=12.405, driver_model_compression_residual_db=0.0014, driver_model_levels_fitted=5, output_model_center_ghz=59.167, output_model_quality_factor=3.9528, output_model_band_residual_db=0.0343, output_model_gain_db=15.725, output_model_saturation_v=1.2595, output_model_sharpness=1.0886, output_model_linear_share=0.3309, output_model_am_pm_deg_per_db=-1.5858, output_model_compression_residual_db=0.0004, output_model_levels_fitted=4, transistor_gain_ss_db=28.077, transistor_op1db_dbm=2.5924, op1db_error_db=0.0446
model_agreement_short fast_cold: model_gain_ss_db=33.302, model_op1db_dbm=8.5702, model_ip1db_dbm=-23.732, driver_model_center_ghz=63.076, driver_model_quality_factor=6.7122, driver_model_band_residual_db=0.5358, driver_model_gain_db=16.654, driver_model_saturation_v=0.2005, driver_model_sharpness=1.9365, driver_model_linear_share=0.3973, driver_model_am_pm_deg_per_db=2.9405, driver_model_compression_residual_db=0.0158, driver_model_levels_fitted=6, output_model_center_ghz=64.009, output_model_quality_factor=3.786, output_model_band_residual_db=0.0159, output_model_gain_db=16.645, output_model_saturation_v=4.1706, output_model_sharpness=0.707, output_model_linear_share=0.327, output_model_am_pm_deg_per_db=-4.6293, output_model_compression_residual_db=0.01, output_model_levels_fitted=9, transistor_gain_ss_db=33.292, transistor_op1db_dbm=8.2787, op1db_error_db=0.2915
row model_op1db_agreement_short, met on the schematic: 0.2915 dB (at most 1) at fast_cold; 4 values from 0.0446 to 0.2915
```
