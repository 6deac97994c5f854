# Mismatch rows on the schematic netlist at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Run on commit dc2101a.

Command: `signoff sim signoff/aubade_chirp.toml sparam_high idle_high idle_low imbalance --corner tt --samples 10 --schematic -j 2 --out build/mismatch_schematic`

Result: failed. Exit status: 1. Rows not met or not measured: 3.

```
sparam_high tt: s21_60g_db=28.483, mu_min=1.0489, s11_band_max_db=-6.1283, s21_flatness_db=3.2708
sparam_high tt mismatch: s21_60g_db=27.415..29.544(sigma 0.7), mu_min=1.0489, s11_band_max_db=-6.7039..-5.2614(sigma 0.508), s21_flatness_db=3.0877..3.3771(sigma 0.0868)
idle_high tt mismatch: supply_a=-0.028659..-0.023644(sigma 0.00134), supply_v=2.5, driver_a=0.0043627..0.0053964(sigma 0.000305), output_a=0.015195..0.019163(sigma 0.00105), vcc_v=2.4943..2.4953(sigma 0.000268), cbp_v=1.9376..1.9434(sigma 0.0016), cbn_v=1.9376..1.9434(sigma 0.0016), ce_cp=1.0718..1.0872(sigma 0.00522), ce_bp=0.84666..0.85525(sigma 0.00237), ce_cn=1.0634..1.0938(sigma 0.00863), ce_bn=0.84666..0.85525(sigma 0.00237), power_mw=59.111..71.649(sigma 3.35), driver_ma=4.3627..5.3964(sigma 0.305), output_ma=15.195..19.163(sigma 1.05), driver_to_target=0.9089..1.1242(sigma 0.0635), output_to_target=0.90446..1.1407(sigma 0.0624), out_cb_base_ratio=0.7768..0.77883(sigma 0.000568), out_ce_vcb_v=0.20811..0.2405(sigma 0.00839)
idle_low tt mismatch: driver_long=0.0043627..0.0053964(sigma 0.000305), output_long=0.015195..0.019163(sigma 0.00105), cbp_long=1.9376..1.9434(sigma 0.0016), cbn_long=1.9376..1.9434(sigma 0.0016), supply_a=-0.013741..-0.01207(sigma 0.000511), supply_v=2.5, driver_a=0.0021898..0.0025138(sigma 0.000106), output_a=0.0076379..0.00898(sigma 0.000417), vcc_v=2.4973..2.4976(sigma 0.000102), cbp_v=1.9368..1.944(sigma 0.00231), cbn_v=1.9368..1.944(sigma 0.00231), ce_cp=1.0982..1.1141(sigma 0.00494), ce_bp=0.82102..0.82601(sigma 0.00153), ce_cn=1.0957..1.1195(sigma 0.00644), ce_bn=0.82102..0.82601(sigma 0.00153), power_mw=30.175..34.352(sigma 1.28), driver_ma=2.1898..2.5138(sigma 0.106), output_ma=7.6379..8.98(sigma 0.417), driver_to_target=0.91241..1.0474(sigma 0.044), output_to_target=0.90927..1.0691(sigma 0.0497), driver_short_to_long=0.46583..0.52443(sigma 0.0208), output_short_to_long=0.46861..0.52953(sigma 0.0218), out_cb_base_ratio=0.77551..0.77833(sigma 0.000882), out_ce_vcb_v=0.27027..0.29311(sigma 0.00623), out_cb_base_step_mv=-2.672..2.906(sigma 1.66)
idle_high tt: supply_a=-0.02577, supply_v=2.5, driver_a=0.00479, output_a=0.016884, vcc_v=2.4948, cbp_v=1.9409, cbn_v=1.9409, ce_cp=1.0788, ce_bp=0.8511, ce_cn=1.0788, ce_bn=0.8511, power_mw=64.426, driver_ma=4.79, output_ma=16.884, driver_to_target=0.99792, output_to_target=1.005, out_cb_base_ratio=0.77796, out_ce_vcb_v=0.22773
idle_low tt: driver_long=0.00479, output_long=0.016884, cbp_long=1.9409, cbn_long=1.9409, supply_a=-0.01315, supply_v=2.5, driver_a=0.0024046, output_a=0.0084988, vcc_v=2.4974, cbp_v=1.9411, cbn_v=1.9411, ce_cp=1.1065, ce_bp=0.82466, ce_cn=1.1065, ce_bn=0.82466, power_mw=32.875, driver_ma=2.4045, output_ma=8.4988, driver_to_target=1.0019, output_to_target=1.0118, driver_short_to_long=0.50199, output_short_to_long=0.50337, out_cb_base_ratio=0.77726, out_ce_vcb_v=0.28189, out_cb_base_step_mv=0.205
imbalance tt: driver_amplitude_db=4.4358e-06, driver_phase_deg=0.00011969, output_amplitude_db=1.7463e-07, output_phase_deg=4.3387e-06
imbalance tt mismatch: driver_amplitude_db=0.018027..0.1235(sigma 0.0371), driver_phase_deg=0.35852..3.5295(sigma 1.1), output_amplitude_db=0.0042745..0.69226(sigma 0.233), output_phase_deg=0.33872..2.4135(sigma 0.71)
row s21_60g_high, met on the schematic: 28.4831 dB (at least 12) at tt
row mu_high, met on the schematic: 1.0489 (at least 1) at tt
row s21_60g_high_mismatch, met on the schematic: 27.4145 dB (at least 12) at tt sample 9; 10 values from 27.415 to 29.544
row supply_power_high_mismatch, missed on the schematic: 71.6487 mW (at most 70) at tt sample 3; 10 values from 59.111 to 71.649, 1 outside
row supply_power_low_mismatch, met on the schematic: 34.3515 mW (at most 37) at tt sample 3; 10 values from 30.175 to 34.352
row s11_band_high, missed on the schematic: -6.1283 dB (at most -10) at tt
row s21_flatness_high, missed on the schematic: 3.2708 dB (at most 1) at tt
row driver_current_high, met on the schematic: 0.997921 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 1.005 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.0019 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.01177 (at least 0.95, at most 1.05) at tt
row driver_amplitude_imbalance, met on the schematic: 4.43579e-06 dB (at most 2) at tt
row driver_phase_imbalance, met on the schematic: 0.000119685 degrees (at most 30) at tt
row output_amplitude_imbalance, met on the schematic: 1.74634e-07 dB (at most 2) at tt
row output_phase_imbalance, met on the schematic: 4.33868e-06 degrees (at most 20) at tt
row driver_amplitude_imbalance_mismatch, met on the schematic: 0.123504 dB (at most 2) at tt sample 2; 10 values from 0.018027 to 0.1235
row driver_phase_imbalance_mismatch, met on the schematic: 3.5295 degrees (at most 30) at tt sample 3; 10 values from 0.35852 to 3.5295
row output_amplitude_imbalance_mismatch, met on the schematic: 0.692264 dB (at most 2) at tt sample 2; 10 values from 0.0042745 to 0.69226
row output_phase_imbalance_mismatch, met on the schematic: 2.41349 degrees (at most 20) at tt sample 2; 10 values from 0.33872 to 2.4135
```
