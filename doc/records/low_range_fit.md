# Short-range model fit and agreement at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/model.toml model_agreement_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --out build/low_range_fit`

Exit status: 0. Rows not met or not measured: 0.

```
model_agreement_short tt: model_gain_ss_db=29.343, model_op1db_dbm=4.1536, model_ip1db_dbm=-24.189, driver_model_center_ghz=60.547, driver_model_quality_factor=5.4729, driver_model_band_residual_db=0.4328, driver_model_gain_db=13.697, driver_model_saturation_v=0.4551, driver_model_sharpness=1.0205, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=17.367, driver_model_compression_residual_db=0.0318, driver_model_levels_fitted=6, output_model_center_ghz=61.254, output_model_quality_factor=3.935, output_model_band_residual_db=0.0276, output_model_gain_db=15.645, output_model_saturation_v=1.2306, output_model_sharpness=1.0554, output_model_linear_share=0.511, output_model_am_pm_deg_per_db=-1.664, output_model_compression_residual_db=0.0012, output_model_levels_fitted=8, transistor_gain_ss_db=29.338, transistor_op1db_dbm=3.8344, op1db_error_db=0.3192
model_agreement_short slow_hot: model_gain_ss_db=22.239, model_op1db_dbm=0.4583, model_ip1db_dbm=-20.781, driver_model_center_ghz=58.35, driver_model_quality_factor=4.3057, driver_model_band_residual_db=0.3045, driver_model_gain_db=8.8564, driver_model_saturation_v=0.1225, driver_model_sharpness=1.0054, driver_model_linear_share=0.762, driver_model_am_pm_deg_per_db=9.0768, driver_model_compression_residual_db=0.0012, driver_model_levels_fitted=8, output_model_center_ghz=58.484, output_model_quality_factor=4.0242, output_model_band_residual_db=0.0258, output_model_gain_db=13.387, output_model_saturation_v=1.122, output_model_sharpness=1.0299, output_model_linear_share=0.2741, output_model_am_pm_deg_per_db=-0.7326, output_model_compression_residual_db=0.0007, output_model_levels_fitted=7, transistor_gain_ss_db=22.242, transistor_op1db_dbm=0.3772, op1db_error_db=0.0811
model_agreement_short slow_cold: model_gain_ss_db=28.077, model_op1db_dbm=2.645, model_ip1db_dbm=-24.432, driver_model_center_ghz=58.529, driver_model_quality_factor=4.7807, driver_model_band_residual_db=0.3656, driver_model_gain_db=12.359, driver_model_saturation_v=0.3929, driver_model_sharpness=0.5959, driver_model_linear_share=0.7293, driver_model_am_pm_deg_per_db=13.097, driver_model_compression_residual_db=0.0016, driver_model_levels_fitted=6, output_model_center_ghz=59.167, output_model_quality_factor=3.9528, output_model_band_residual_db=0.0343, output_model_gain_db=15.725, output_model_saturation_v=1.3413, output_model_sharpness=1.0654, output_model_linear_share=0.2748, output_model_am_pm_deg_per_db=-1.6189, output_model_compression_residual_db=0.001, output_model_levels_fitted=6, transistor_gain_ss_db=28.077, transistor_op1db_dbm=2.5925, op1db_error_db=0.0525
model_agreement_short fast_cold: model_gain_ss_db=33.302, model_op1db_dbm=8.5703, model_ip1db_dbm=-23.732, driver_model_center_ghz=63.076, driver_model_quality_factor=6.7122, driver_model_band_residual_db=0.5358, driver_model_gain_db=16.654, driver_model_saturation_v=0.1752, driver_model_sharpness=2.1819, driver_model_linear_share=0.5502, driver_model_am_pm_deg_per_db=2.5112, driver_model_compression_residual_db=0.0216, driver_model_levels_fitted=7, output_model_center_ghz=64.009, output_model_quality_factor=3.786, output_model_band_residual_db=0.0159, output_model_gain_db=16.645, output_model_saturation_v=5.5129, output_model_sharpness=0.7181, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.7776, output_model_compression_residual_db=0.0165, output_model_levels_fitted=11, transistor_gain_ss_db=33.292, transistor_op1db_dbm=8.2787, op1db_error_db=0.2916
row model_op1db_agreement_short, met on the schematic: 0.3192 dB (at most 1) at tt; 4 values from 0.0525 to 0.3192
```
