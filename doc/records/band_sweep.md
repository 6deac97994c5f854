# Model OP1dB from 57 to 64 GHz in both ranges at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_sweep.csv, written by sweeps/band_csv.py from the same run.

Command: `signoff sim sweeps/model.toml band_sweep_long band_sweep_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --out build/band_sweep`

Exit status: 0. Rows not met or not measured: 0.

```
band_sweep_long tt: model_gain_ss_db=35.807, model_op1db_dbm=8.6231, model_ip1db_dbm=-26.184, driver_model_center_ghz=59.748, driver_model_quality_factor=5.1819, driver_model_band_residual_db=0.3391, driver_model_gain_db=16.945, driver_model_saturation_v=0.1008, driver_model_sharpness=3.7441, driver_model_linear_share=0.6901, driver_model_am_pm_deg_per_db=0.8364, driver_model_compression_residual_db=0.0015, driver_model_levels_fitted=6, output_model_center_ghz=61.307, output_model_quality_factor=3.8835, output_model_band_residual_db=0.0085, output_model_gain_db=18.862, output_model_saturation_v=2.5021, output_model_sharpness=1.5067, output_model_linear_share=0, output_model_am_pm_deg_per_db=-9.8126, output_model_compression_residual_db=0.038, output_model_levels_fitted=7, model_op1db_57ghz_dbm=8.1625, model_op1db_58ghz_dbm=8.3767, model_op1db_59ghz_dbm=8.5299, model_op1db_60ghz_dbm=8.6231, model_op1db_61ghz_dbm=8.6599, model_op1db_62ghz_dbm=8.644, model_op1db_63ghz_dbm=8.5787 and 2 more
band_sweep_long slow_hot: model_gain_ss_db=28.941, model_op1db_dbm=6.7527, model_ip1db_dbm=-21.189, driver_model_center_ghz=57.015, driver_model_quality_factor=4.0339, driver_model_band_residual_db=0.3158, driver_model_gain_db=11.758, driver_model_saturation_v=0.1209, driver_model_sharpness=1.8636, driver_model_linear_share=0.8086, driver_model_am_pm_deg_per_db=7.0963, driver_model_compression_residual_db=0.0015, driver_model_levels_fitted=5, output_model_center_ghz=58.686, output_model_quality_factor=4.0606, output_model_band_residual_db=0.0176, output_model_gain_db=17.188, output_model_saturation_v=2.3019, output_model_sharpness=1.1793, output_model_linear_share=0, output_model_am_pm_deg_per_db=-4.5307, output_model_compression_residual_db=0.0127, output_model_levels_fitted=7, model_op1db_57ghz_dbm=6.7441, model_op1db_58ghz_dbm=6.7756, model_op1db_59ghz_dbm=6.7779, model_op1db_60ghz_dbm=6.7527, model_op1db_61ghz_dbm=6.7012, model_op1db_62ghz_dbm=6.6243, model_op1db_63ghz_dbm=6.5234 and 2 more
band_sweep_long slow_cold: model_gain_ss_db=33.615, model_op1db_dbm=8.2823, model_ip1db_dbm=-24.333, driver_model_center_ghz=57.856, driver_model_quality_factor=4.6733, driver_model_band_residual_db=0.3511, driver_model_gain_db=15.102, driver_model_saturation_v=0.099, driver_model_sharpness=4.0171, driver_model_linear_share=0.7954, driver_model_am_pm_deg_per_db=4.3948, driver_model_compression_residual_db=0.0083, driver_model_levels_fitted=6, output_model_center_ghz=59.225, output_model_quality_factor=3.9333, output_model_band_residual_db=0.0176, output_model_gain_db=18.516, output_model_saturation_v=2.4026, output_model_sharpness=1.4396, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.7796, output_model_compression_residual_db=0.0334, output_model_levels_fitted=7, model_op1db_57ghz_dbm=8.1912, model_op1db_58ghz_dbm=8.2679, model_op1db_59ghz_dbm=8.2973, model_op1db_60ghz_dbm=8.2823, model_op1db_61ghz_dbm=8.2251, model_op1db_62ghz_dbm=8.1278, model_op1db_63ghz_dbm=7.9933 and 2 more
band_sweep_long fast_cold: model_gain_ss_db=39.382, model_op1db_dbm=10.65, model_ip1db_dbm=-27.732, driver_model_center_ghz=62.657, driver_model_quality_factor=6.054, driver_model_band_residual_db=0.3834, driver_model_gain_db=19.904, driver_model_saturation_v=0.1168, driver_model_sharpness=4.0594, driver_model_linear_share=0.5676, driver_model_am_pm_deg_per_db=-6.2369, driver_model_compression_residual_db=0.0021, driver_model_levels_fitted=4, output_model_center_ghz=63.893, output_model_quality_factor=3.6421, output_model_band_residual_db=0.0193, output_model_gain_db=19.47, output_model_saturation_v=2.6601, output_model_sharpness=2.2392, output_model_linear_share=0, output_model_am_pm_deg_per_db=-23.708, output_model_compression_residual_db=0.0762, output_model_levels_fitted=8, model_op1db_57ghz_dbm=9.8905, model_op1db_58ghz_dbm=10.203, model_op1db_59ghz_dbm=10.458, model_op1db_60ghz_dbm=10.65, model_op1db_61ghz_dbm=10.782, model_op1db_62ghz_dbm=10.857, model_op1db_63ghz_dbm=10.886 and 2 more
band_sweep_short tt: model_gain_ss_db=29.344, model_op1db_dbm=4.0176, model_ip1db_dbm=-24.326, driver_model_center_ghz=60.547, driver_model_quality_factor=5.4729, driver_model_band_residual_db=0.4328, driver_model_gain_db=13.698, driver_model_saturation_v=0.8426, driver_model_sharpness=0.7488, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=20.085, driver_model_compression_residual_db=0.0182, driver_model_levels_fitted=5, output_model_center_ghz=61.254, output_model_quality_factor=3.935, output_model_band_residual_db=0.0276, output_model_gain_db=15.645, output_model_saturation_v=1.205, output_model_sharpness=1.0661, output_model_linear_share=0.522, output_model_am_pm_deg_per_db=-1.6447, output_model_compression_residual_db=0.0006, output_model_levels_fitted=6, model_op1db_57ghz_dbm=3.8999, model_op1db_58ghz_dbm=3.9536, model_op1db_59ghz_dbm=3.9931, model_op1db_60ghz_dbm=4.0176, model_op1db_61ghz_dbm=4.027, model_op1db_62ghz_dbm=4.0214, model_op1db_63ghz_dbm=4.0014 and 2 more
band_sweep_short slow_hot: model_gain_ss_db=22.239, model_op1db_dbm=0.4624, model_ip1db_dbm=-20.777, driver_model_center_ghz=58.35, driver_model_quality_factor=4.3057, driver_model_band_residual_db=0.3045, driver_model_gain_db=8.8564, driver_model_saturation_v=0.1148, driver_model_sharpness=1.0375, driver_model_linear_share=0.7774, driver_model_am_pm_deg_per_db=8.5956, driver_model_compression_residual_db=0.0002, driver_model_levels_fitted=7, output_model_center_ghz=58.484, output_model_quality_factor=4.0242, output_model_band_residual_db=0.0258, output_model_gain_db=13.387, output_model_saturation_v=1.0815, output_model_sharpness=1.0422, output_model_linear_share=0.3062, output_model_am_pm_deg_per_db=-0.7156, output_model_compression_residual_db=0.0003, output_model_levels_fitted=5, model_op1db_57ghz_dbm=0.4656, model_op1db_58ghz_dbm=0.4984, model_op1db_59ghz_dbm=0.4968, model_op1db_60ghz_dbm=0.4624, model_op1db_61ghz_dbm=0.3977, model_op1db_62ghz_dbm=0.3062, model_op1db_63ghz_dbm=0.1916 and 2 more
band_sweep_short slow_cold: model_gain_ss_db=28.078, model_op1db_dbm=2.637, model_ip1db_dbm=-24.441, driver_model_center_ghz=58.529, driver_model_quality_factor=4.7807, driver_model_band_residual_db=0.3656, driver_model_gain_db=12.361, driver_model_saturation_v=1.7121, driver_model_sharpness=0.5446, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=12.405, driver_model_compression_residual_db=0.0014, driver_model_levels_fitted=5, output_model_center_ghz=59.167, output_model_quality_factor=3.9528, output_model_band_residual_db=0.0343, output_model_gain_db=15.725, output_model_saturation_v=1.2595, output_model_sharpness=1.0886, output_model_linear_share=0.3309, output_model_am_pm_deg_per_db=-1.5858, output_model_compression_residual_db=0.0004, output_model_levels_fitted=4, model_op1db_57ghz_dbm=2.6123, model_op1db_58ghz_dbm=2.6349, model_op1db_59ghz_dbm=2.6431, model_op1db_60ghz_dbm=2.637, model_op1db_61ghz_dbm=2.6174, model_op1db_62ghz_dbm=2.5856, model_op1db_63ghz_dbm=2.5433 and 2 more
band_sweep_short fast_cold: model_gain_ss_db=33.302, model_op1db_dbm=8.5702, model_ip1db_dbm=-23.732, driver_model_center_ghz=63.076, driver_model_quality_factor=6.7122, driver_model_band_residual_db=0.5358, driver_model_gain_db=16.654, driver_model_saturation_v=0.2005, driver_model_sharpness=1.9365, driver_model_linear_share=0.3973, driver_model_am_pm_deg_per_db=2.9405, driver_model_compression_residual_db=0.0158, driver_model_levels_fitted=6, output_model_center_ghz=64.009, output_model_quality_factor=3.786, output_model_band_residual_db=0.0159, output_model_gain_db=16.645, output_model_saturation_v=4.1706, output_model_sharpness=0.707, output_model_linear_share=0.327, output_model_am_pm_deg_per_db=-4.6293, output_model_compression_residual_db=0.01, output_model_levels_fitted=9, model_op1db_57ghz_dbm=7.8717, model_op1db_58ghz_dbm=8.1446, model_op1db_59ghz_dbm=8.3786, model_op1db_60ghz_dbm=8.5702, model_op1db_61ghz_dbm=8.7173, model_op1db_62ghz_dbm=8.8197, model_op1db_63ghz_dbm=8.8784 and 2 more
row model_op1db_band_long, met on the schematic: 6.4005 dBm (at least 5) at slow_hot; 4 values from 6.4005 to 9.8905
row model_op1db_band_short, met on the schematic: 0.0577 dBm (at least -1) at slow_hot; 4 values from 0.0577 to 7.8717
```
