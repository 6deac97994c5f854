# Strip and emitter-return inductance times 0.5 at fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges.

Command (in build/strip_sweep/x0.5): `signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low --corner fast_cold --samples 0 --out build/strip`

Exit status: 1. Rows not met or not measured: 8.

```
sparam_high fast_cold: s21_60g_db=48.956, mu_min=0.2997, s11_band_max_db=-6.5587, s21_flatness_db=5.1231
sparam_low fast_cold: s21_60g_db=40.533, mu_min=0.4652, s11_band_max_db=-5.0347, s21_flatness_db=4.033
kick_high fast_cold: ring_q=33.14, ring_ghz=59.23
kick_low fast_cold: ring_q=22.87, ring_ghz=59.4
row s21_60g_high, met on the schematic: 48.956 dB (at least 12) at fast_cold
row mu_high, missed on the schematic: 0.2997 (at least 1) at fast_cold
row mu_low, missed on the schematic: 0.4652 (at least 1) at fast_cold
row s11_band_high, missed on the schematic: -6.5587 dB (at most -10) at fast_cold
row s11_band_low, missed on the schematic: -5.0347 dB (at most -10) at fast_cold
row s21_flatness_high, missed on the schematic: 5.1231 dB (at most 1) at fast_cold
row s21_flatness_low, missed on the schematic: 4.033 dB (at most 1) at fast_cold
row kick_ring_q_high, missed on the schematic: 33.14 (at most 20) at fast_cold
row kick_ring_q_low, missed on the schematic: 22.87 (at most 20) at fast_cold
```
