# Strip and emitter-return inductance times 2 at fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by 2 in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges.

Command (in build/strip_sweep/x2): `signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low --corner fast_cold --samples 0 --out build/strip`

Exit status: 0. Rows not met or not measured: 4.

```
sparam_high fast_cold: s21_60g_db=34.353, mu_min=1.0081, s11_band_max_db=-7.4247, s21_flatness_db=3.5948
sparam_low fast_cold: s21_60g_db=29.392, mu_min=1.0348, s11_band_max_db=-5.5548, s21_flatness_db=3.6128
kick_high fast_cold: ring_q=7.584, ring_ghz=46.11
kick_low fast_cold: ring_q=8.052, ring_ghz=199
row s21_60g_high, met on the schematic: 34.3532 dB (at least 12) at fast_cold
row mu_high, met on the schematic: 1.0081 (at least 1) at fast_cold
row mu_low, met on the schematic: 1.0348 (at least 1) at fast_cold
row s11_band_high, missed on the schematic: -7.4247 dB (at most -10) at fast_cold
row s11_band_low, missed on the schematic: -5.5548 dB (at most -10) at fast_cold
row s21_flatness_high, missed on the schematic: 3.5948 dB (at most 1) at fast_cold
row s21_flatness_low, missed on the schematic: 3.6128 dB (at most 1) at fast_cold
row kick_ring_q_high, met on the schematic: 7.584 (at most 20) at fast_cold
row kick_ring_q_low, met on the schematic: 8.052 (at most 20) at fast_cold
```
