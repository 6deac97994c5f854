# No-drive supply power over 100 mismatch samples at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml idle_high idle_low --corner tt --samples 100 --out build/mismatch_100`

Exit status: 0. Rows not met or not measured: 0.

```
idle_high tt mismatch: supply_a=-0.025724..-0.021741(sigma 0.000839), supply_v=2.5, driver_a=0.0042146..0.0054003(sigma 0.000278), output_a=0.015364..0.018356(sigma 0.000628), power_mw=54.354..64.311(sigma 2.1), driver_ma=4.2146..5.4003(sigma 0.278), output_ma=15.364..18.356(sigma 0.628), driver_to_target=0.87805..1.1251(sigma 0.0578), output_to_target=0.91455..1.0926(sigma 0.0374)
idle_low tt mismatch: driver_long=0.0042146..0.0054003(sigma 0.000278), output_long=0.015364..0.018356(sigma 0.000628), supply_a=-0.013924..-0.012079(sigma 0.000392), supply_v=2.5, driver_a=0.0020626..0.0027173(sigma 0.000147), output_a=0.007793..0.009145(sigma 0.000292), power_mw=30.198..34.809(sigma 0.98), driver_ma=2.0626..2.7173(sigma 0.147), output_ma=7.793..9.145(sigma 0.292), driver_to_target=0.85943..1.1322(sigma 0.0614), output_to_target=0.92774..1.0887(sigma 0.0347), driver_short_to_long=0.45884..0.53126(sigma 0.0145), output_short_to_long=0.46485..0.53062(sigma 0.0142)
idle_high tt: supply_a=-0.023714, supply_v=2.5, driver_a=0.0048161, output_a=0.01676, power_mw=59.284, driver_ma=4.8161, output_ma=16.76, driver_to_target=1.0034, output_to_target=0.99762
idle_low tt: driver_long=0.0048161, output_long=0.01676, supply_a=-0.012969, supply_v=2.5, driver_a=0.0024206, output_a=0.0084252, power_mw=32.422, driver_ma=2.4206, output_ma=8.4252, driver_to_target=1.0086, output_to_target=1.003, driver_short_to_long=0.50261, output_short_to_long=0.5027
row supply_power_high_mismatch, met on the schematic: 64.311 mW (at most 70) at tt sample 100; 100 values from 54.354 to 64.311
row supply_power_low_mismatch, met on the schematic: 34.8093 mW (at most 37) at tt sample 71; 100 values from 30.198 to 34.809
row driver_current_high, met on the schematic: 1.00336 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 0.997616 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.00859 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.003 (at least 0.95, at most 1.05) at tt
```
