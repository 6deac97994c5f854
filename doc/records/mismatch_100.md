# No-drive supply power over 100 mismatch samples at tt

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim signoff/aubade_chirp.toml idle_high idle_low --corner tt --samples 100 --out build/mismatch_100`

Exit status: 0. Rows not met or not measured: 0.

```
idle_high tt mismatch: supply_a=-0.02666..-0.022029(sigma 0.000937), supply_v=2.5, driver_a=0.0041243..0.0055119(sigma 0.000276), output_a=0.015249..0.019056(sigma 0.000724), power_mw=55.072..66.651(sigma 2.34), driver_ma=4.1243..5.5119(sigma 0.276), output_ma=15.249..19.056(sigma 0.724), driver_to_target=0.85923..1.1483(sigma 0.0576), output_to_target=0.90768..1.1343(sigma 0.0431)
idle_low tt mismatch: driver_long=0.0041243..0.0055119(sigma 0.000276), output_long=0.015249..0.019056(sigma 0.000724), supply_a=-0.014025..-0.011947(sigma 0.000388), supply_v=2.5, driver_a=0.0020701..0.0027266(sigma 0.000132), output_a=0.0075893..0.0092402(sigma 0.000308), power_mw=29.867..35.063(sigma 0.969), driver_ma=2.0701..2.7266(sigma 0.132), output_ma=7.5893..9.2402(sigma 0.308), driver_to_target=0.86252..1.1361(sigma 0.055), output_to_target=0.90349..1.1(sigma 0.0367), driver_short_to_long=0.4646..0.52901(sigma 0.0141), output_short_to_long=0.46829..0.533(sigma 0.0141)
idle_high tt: supply_a=-0.02393, supply_v=2.5, driver_a=0.0048156, output_a=0.016916, power_mw=59.824, driver_ma=4.8156, output_ma=16.916, driver_to_target=1.0032, output_to_target=1.0069
idle_low tt: driver_long=0.0048156, output_long=0.016916, supply_a=-0.013133, supply_v=2.5, driver_a=0.0024204, output_a=0.0085311, power_mw=32.832, driver_ma=2.4204, output_ma=8.5311, driver_to_target=1.0085, output_to_target=1.0156, driver_short_to_long=0.50262, output_short_to_long=0.50433
row supply_power_high_mismatch, met on the schematic: 66.6508 mW (at most 70) at tt sample 37; 100 values from 55.072 to 66.651
row supply_power_low_mismatch, met on the schematic: 35.063 mW (at most 37) at tt sample 37; 100 values from 29.867 to 35.063
row driver_current_high, met on the schematic: 1.00324 (at least 0.95, at most 1.05) at tt
row output_current_high, met on the schematic: 1.0069 (at least 0.95, at most 1.05) at tt
row driver_current_low, met on the schematic: 1.0085 (at least 0.95, at most 1.05) at tt
row output_current_low, met on the schematic: 1.01561 (at least 0.95, at most 1.05) at tt
```
