# Model OP1dB from 57 to 64 GHz in both ranges at every corner

Written by sweeps/record.py from the run below; rerun the make target to renew it.

The points are also in doc/records/band_sweep.csv, written by sweeps/band_csv.py from the same run.

Command: `signoff sim sweeps/model.toml band_sweep_long band_sweep_short --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --out build/band_sweep`

Exit status: 0. Rows not met or not measured: 0.

```
band_sweep_long tt: model_gain_ss_db=35.807, model_op1db_dbm=8.6239, model_ip1db_dbm=-26.183, driver_model_center_ghz=59.748, driver_model_quality_factor=5.1819, driver_model_band_residual_db=0.3391, driver_model_gain_db=16.945, driver_model_saturation_v=0.1008, driver_model_sharpness=3.7531, driver_model_linear_share=0.6902, driver_model_am_pm_deg_per_db=0.8365, driver_model_compression_residual_db=0.0015, driver_model_levels_fitted=6, output_model_center_ghz=61.307, output_model_quality_factor=3.8835, output_model_band_residual_db=0.0085, output_model_gain_db=18.862, output_model_saturation_v=2.5019, output_model_sharpness=1.5069, output_model_linear_share=0, output_model_am_pm_deg_per_db=-9.8114, output_model_compression_residual_db=0.0379, output_model_levels_fitted=7, model_op1db_57ghz_dbm=8.1631, model_op1db_58ghz_dbm=8.3773, model_op1db_59ghz_dbm=8.5306, model_op1db_60ghz_dbm=8.6239, model_op1db_61ghz_dbm=8.6607, model_op1db_62ghz_dbm=8.6448, model_op1db_63ghz_dbm=8.5794 and 2 more
band_sweep_long slow_hot: model_gain_ss_db=28.941, model_op1db_dbm=6.7229, model_ip1db_dbm=-21.218, driver_model_center_ghz=57.015, driver_model_quality_factor=4.0339, driver_model_band_residual_db=0.3158, driver_model_gain_db=11.758, driver_model_saturation_v=0.1299, driver_model_sharpness=1.6718, driver_model_linear_share=0.788, driver_model_am_pm_deg_per_db=7.0733, driver_model_compression_residual_db=0.0041, driver_model_levels_fitted=6, output_model_center_ghz=58.686, output_model_quality_factor=4.0606, output_model_band_residual_db=0.0176, output_model_gain_db=17.188, output_model_saturation_v=2.3266, output_model_sharpness=1.1638, output_model_linear_share=0, output_model_am_pm_deg_per_db=-4.518, output_model_compression_residual_db=0.0143, output_model_levels_fitted=8, model_op1db_57ghz_dbm=6.7147, model_op1db_58ghz_dbm=6.7454, model_op1db_59ghz_dbm=6.7477, model_op1db_60ghz_dbm=6.7229, model_op1db_61ghz_dbm=6.6724, model_op1db_62ghz_dbm=6.5974, model_op1db_63ghz_dbm=6.4992 and 2 more
band_sweep_long slow_cold: model_gain_ss_db=33.615, model_op1db_dbm=8.2846, model_ip1db_dbm=-24.33, driver_model_center_ghz=57.856, driver_model_quality_factor=4.6733, driver_model_band_residual_db=0.3511, driver_model_gain_db=15.102, driver_model_saturation_v=0.0983, driver_model_sharpness=4.3074, driver_model_linear_share=0.798, driver_model_am_pm_deg_per_db=4.6564, driver_model_compression_residual_db=0.009, driver_model_levels_fitted=7, output_model_center_ghz=59.225, output_model_quality_factor=3.9333, output_model_band_residual_db=0.0176, output_model_gain_db=18.516, output_model_saturation_v=2.4027, output_model_sharpness=1.4395, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.7784, output_model_compression_residual_db=0.0334, output_model_levels_fitted=7, model_op1db_57ghz_dbm=8.1912, model_op1db_58ghz_dbm=8.2697, model_op1db_59ghz_dbm=8.2998, model_op1db_60ghz_dbm=8.2846, model_op1db_61ghz_dbm=8.2262, model_op1db_62ghz_dbm=8.1268, model_op1db_63ghz_dbm=7.9899 and 2 more
band_sweep_long fast_cold: model_gain_ss_db=39.382, model_op1db_dbm=10.65, model_ip1db_dbm=-27.732, driver_model_center_ghz=62.657, driver_model_quality_factor=6.054, driver_model_band_residual_db=0.3834, driver_model_gain_db=19.904, driver_model_saturation_v=0.1165, driver_model_sharpness=4.1118, driver_model_linear_share=0.5698, driver_model_am_pm_deg_per_db=-6.2366, driver_model_compression_residual_db=0.0037, driver_model_levels_fitted=4, output_model_center_ghz=63.893, output_model_quality_factor=3.6421, output_model_band_residual_db=0.0193, output_model_gain_db=19.47, output_model_saturation_v=2.66, output_model_sharpness=2.2406, output_model_linear_share=0, output_model_am_pm_deg_per_db=-23.711, output_model_compression_residual_db=0.0763, output_model_levels_fitted=8, model_op1db_57ghz_dbm=9.8875, model_op1db_58ghz_dbm=10.201, model_op1db_59ghz_dbm=10.456, model_op1db_60ghz_dbm=10.65, model_op1db_61ghz_dbm=10.782, model_op1db_62ghz_dbm=10.858, model_op1db_63ghz_dbm=10.887 and 2 more
band_sweep_short tt: model_gain_ss_db=29.343, model_op1db_dbm=4.1536, model_ip1db_dbm=-24.189, driver_model_center_ghz=60.547, driver_model_quality_factor=5.4729, driver_model_band_residual_db=0.4328, driver_model_gain_db=13.697, driver_model_saturation_v=0.4551, driver_model_sharpness=1.0205, driver_model_linear_share=0, driver_model_am_pm_deg_per_db=17.367, driver_model_compression_residual_db=0.0318, driver_model_levels_fitted=6, output_model_center_ghz=61.254, output_model_quality_factor=3.935, output_model_band_residual_db=0.0276, output_model_gain_db=15.645, output_model_saturation_v=1.2306, output_model_sharpness=1.0554, output_model_linear_share=0.511, output_model_am_pm_deg_per_db=-1.664, output_model_compression_residual_db=0.0012, output_model_levels_fitted=8, model_op1db_57ghz_dbm=4.021, model_op1db_58ghz_dbm=4.0821, model_op1db_59ghz_dbm=4.1263, model_op1db_60ghz_dbm=4.1536, model_op1db_61ghz_dbm=4.1644, model_op1db_62ghz_dbm=4.1592, model_op1db_63ghz_dbm=4.1389 and 2 more
band_sweep_short slow_hot: model_gain_ss_db=22.239, model_op1db_dbm=0.4583, model_ip1db_dbm=-20.781, driver_model_center_ghz=58.35, driver_model_quality_factor=4.3057, driver_model_band_residual_db=0.3045, driver_model_gain_db=8.8564, driver_model_saturation_v=0.1225, driver_model_sharpness=1.0054, driver_model_linear_share=0.762, driver_model_am_pm_deg_per_db=9.0768, driver_model_compression_residual_db=0.0012, driver_model_levels_fitted=8, output_model_center_ghz=58.484, output_model_quality_factor=4.0242, output_model_band_residual_db=0.0258, output_model_gain_db=13.387, output_model_saturation_v=1.122, output_model_sharpness=1.0299, output_model_linear_share=0.2741, output_model_am_pm_deg_per_db=-0.7326, output_model_compression_residual_db=0.0007, output_model_levels_fitted=7, model_op1db_57ghz_dbm=0.4619, model_op1db_58ghz_dbm=0.4944, model_op1db_59ghz_dbm=0.4926, model_op1db_60ghz_dbm=0.4583, model_op1db_61ghz_dbm=0.394, model_op1db_62ghz_dbm=0.303, model_op1db_63ghz_dbm=0.1889 and 2 more
band_sweep_short slow_cold: model_gain_ss_db=28.077, model_op1db_dbm=2.645, model_ip1db_dbm=-24.432, driver_model_center_ghz=58.529, driver_model_quality_factor=4.7807, driver_model_band_residual_db=0.3656, driver_model_gain_db=12.359, driver_model_saturation_v=0.3929, driver_model_sharpness=0.5959, driver_model_linear_share=0.7293, driver_model_am_pm_deg_per_db=13.097, driver_model_compression_residual_db=0.0016, driver_model_levels_fitted=6, output_model_center_ghz=59.167, output_model_quality_factor=3.9528, output_model_band_residual_db=0.0343, output_model_gain_db=15.725, output_model_saturation_v=1.3413, output_model_sharpness=1.0654, output_model_linear_share=0.2748, output_model_am_pm_deg_per_db=-1.6189, output_model_compression_residual_db=0.001, output_model_levels_fitted=6, model_op1db_57ghz_dbm=2.6198, model_op1db_58ghz_dbm=2.643, model_op1db_59ghz_dbm=2.6514, model_op1db_60ghz_dbm=2.645, model_op1db_61ghz_dbm=2.6248, model_op1db_62ghz_dbm=2.5921, model_op1db_63ghz_dbm=2.5486 and 2 more
band_sweep_short fast_cold: model_gain_ss_db=33.302, model_op1db_dbm=8.5703, model_ip1db_dbm=-23.732, driver_model_center_ghz=63.076, driver_model_quality_factor=6.7122, driver_model_band_residual_db=0.5358, driver_model_gain_db=16.654, driver_model_saturation_v=0.1752, driver_model_sharpness=2.1819, driver_model_linear_share=0.5502, driver_model_am_pm_deg_per_db=2.5112, driver_model_compression_residual_db=0.0216, driver_model_levels_fitted=7, output_model_center_ghz=64.009, output_model_quality_factor=3.786, output_model_band_residual_db=0.0159, output_model_gain_db=16.645, output_model_saturation_v=5.5129, output_model_sharpness=0.7181, output_model_linear_share=0, output_model_am_pm_deg_per_db=-5.7776, output_model_compression_residual_db=0.0165, output_model_levels_fitted=11, model_op1db_57ghz_dbm=7.88, model_op1db_58ghz_dbm=8.1514, model_op1db_59ghz_dbm=8.3827, model_op1db_60ghz_dbm=8.5703, model_op1db_61ghz_dbm=8.7127, model_op1db_62ghz_dbm=8.8105, model_op1db_63ghz_dbm=8.8654 and 2 more
row model_op1db_band_long, met on the schematic: 6.3796 dBm (at least 5) at slow_hot; 4 values from 6.3796 to 9.8875
row model_op1db_band_short, met on the schematic: 0.0555 dBm (at least -1) at slow_hot; 4 values from 0.0555 to 7.88
```
