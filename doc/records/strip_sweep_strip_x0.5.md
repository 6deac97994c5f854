# Every CB strip inductance times 0.5 at fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every CB strip inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges (extracted stages).

Run on commit 00abd16.

Command (in build/strip_sweep/strip_x0.5): `signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low --corner fast_cold --samples 0 -j 2 --out build/strip`

Result: passed. Exit status: 0. Rows not met or not measured: 2.

```
sparam_high fast_cold: s21_60g_db=37.399, mu_min=1.0489, s11_band_max_db=-13.204, s21_flatness_db=2.1397
sparam_low fast_cold: s21_60g_db=31.888, mu_min=1.0489, s11_band_max_db=-11.23, s21_flatness_db=2.5192
kick_high fast_cold: ring_q=8.705, ring_ghz=94.53
kick_low fast_cold: ring_q=8.726, ring_ghz=94.55
row s21_60g_high, met on the schematic: 37.3986 dB (at least 12) at fast_cold
row mu_high, met on the schematic: 1.0489 (at least 1) at fast_cold
row mu_low, met on the schematic: 1.0489 (at least 1) at fast_cold
row s11_band_high, met on the schematic: -13.2039 dB (at most -10) at fast_cold
row s11_band_low, met on the schematic: -11.2301 dB (at most -10) at fast_cold
row s21_flatness_high, missed on the schematic: 2.1397 dB (at most 1) at fast_cold
row s21_flatness_low, missed on the schematic: 2.5192 dB (at most 1) at fast_cold
row kick_ring_q_high, met on the schematic: 8.705 (at most 20) at fast_cold
row kick_ring_q_low, met on the schematic: 8.726 (at most 20) at fast_cold
```
