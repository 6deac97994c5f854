# No-drive supply power over 100 mismatch samples at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit dc2101a.

Command: `signoff sim signoff/aubade_chirp.toml idle_high idle_low --corner tt --samples 100 -j 1 --out build/mismatch_100`

Result: failed. Exit status: 1. Rows not met or not measured: 1.

```
idle_high tt mismatch: supply_a=-0.028403..-0.024186(sigma 0.000842), supply_v=2.5, driver_a=0.0042702..0.0056134(sigma 0.000253), output_a=0.01554..0.018691(sigma 0.000656), vcc_v=2.4943..2.4952(sigma 0.000168), cbp_v=1.9376..1.9437(sigma 0.00106), cbn_v=1.9376..1.9437(sigma 0.00106), ce_cp=1.061..1.0898(sigma 0.00554), ce_bp=0.84752..0.85491(sigma 0.00177), ce_cn=1.0668..1.0919(sigma 0.0053), ce_bn=0.84752..0.85491(sigma 0.00177), power_mw=60.466..71.008(sigma 2.1), driver_ma=4.2702..5.6133(sigma 0.253), output_ma=15.54..18.691(sigma 0.656), driver_to_target=0.88963..1.1695(sigma 0.0526), output_to_target=0.925..1.1125(sigma 0.0391), out_cb_base_ratio=0.77667..0.77901(sigma 0.000407), out_ce_vcb_v=0.20841..0.23495(sigma 0.00528)
idle_low tt mismatch: driver_long=0.0042702..0.0056134(sigma 0.000253), output_long=0.01554..0.018691(sigma 0.000656), cbp_long=1.9376..1.9437(sigma 0.00106), cbn_long=1.9376..1.9437(sigma 0.00106), supply_a=-0.014489..-0.012376(sigma 0.000381), supply_v=2.5, driver_a=0.0020633..0.0029106(sigma 0.000139), output_a=0.0079361..0.0093921(sigma 0.000287), vcc_v=2.4971..2.4975(sigma 7.62e-05), cbp_v=1.9349..1.9474(sigma 0.00215), cbn_v=1.9349..1.9474(sigma 0.00215), ce_cp=1.0931..1.1161(sigma 0.00463), ce_bp=0.82187..0.82803(sigma 0.00109), ce_cn=1.0938..1.1161(sigma 0.00464), ce_bn=0.82187..0.82803(sigma 0.00109), power_mw=30.94..36.222(sigma 0.953), driver_ma=2.0633..2.9106(sigma 0.139), output_ma=7.9361..9.3922(sigma 0.287), driver_to_target=0.85972..1.2127(sigma 0.058), output_to_target=0.94478..1.1181(sigma 0.0342), driver_short_to_long=0.46551..0.54034(sigma 0.0142), output_short_to_long=0.47253..0.5434(sigma 0.0132), out_cb_base_ratio=0.77475..0.7798(sigma 0.000856), out_ce_vcb_v=0.26735..0.28568(sigma 0.00423), out_cb_base_step_mv=-4.728..6.987(sigma 1.84)
idle_high tt: supply_a=-0.025796, supply_v=2.5, driver_a=0.0048155, output_a=0.016884, vcc_v=2.4948, cbp_v=1.9409, cbn_v=1.9409, ce_cp=1.0788, ce_bp=0.8511, ce_cn=1.0788, ce_bn=0.8511, power_mw=64.49, driver_ma=4.8155, output_ma=16.884, driver_to_target=1.0032, output_to_target=1.005, out_cb_base_ratio=0.77796, out_ce_vcb_v=0.22772
idle_low tt: driver_long=0.0048155, output_long=0.016884, cbp_long=1.9409, cbn_long=1.9409, supply_a=-0.013166, supply_v=2.5, driver_a=0.0024204, output_a=0.0084988, vcc_v=2.4974, cbp_v=1.9411, cbn_v=1.9411, ce_cp=1.1065, ce_bp=0.82466, ce_cn=1.1065, ce_bn=0.82466, power_mw=32.915, driver_ma=2.4204, output_ma=8.4988, driver_to_target=1.0085, output_to_target=1.0118, driver_short_to_long=0.50262, output_short_to_long=0.50337, out_cb_base_ratio=0.77726, out_ce_vcb_v=0.28188, out_cb_base_step_mv=0.207
row supply_power_high_mismatch, missed on the schematic: 71.0085 mW (at most 70) at tt sample 91; 100 values from 60.466 to 71.008, 1 outside
row supply_power_low_mismatch, met on the schematic: 36.222 mW (at most 37) at tt sample 1; 100 values from 30.94 to 36.222
row driver_current_high, met on the schematic: 1.00324 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 1.005 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.0085 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.01177 (at least 0.95, at most 1.05) at tt
```
