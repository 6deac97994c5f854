# Every emitter-return inductance times 0.5 at fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every emitter-return inductance of circuits/interconnect.spice is multiplied by 0.5 in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/return_x0.5): `signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low --corner fast_cold --samples 0 -j 2 --out build/strip`

Result: passed. Exit status: 0. Rows not met or not measured: 2.

```
sparam_high fast_cold: s21_60g_db=41.638, mu_min=1.0489, s11_band_max_db=-11.287, s21_flatness_db=2.4787
sparam_low fast_cold: s21_60g_db=34.695, mu_min=1.0489, s11_band_max_db=-10.601, s21_flatness_db=3.1254
kick_high fast_cold: ring_q=8.275, ring_ghz=65.95
kick_low fast_cold: ring_q=8.067, ring_ghz=65.95
row s21_60g_high, met on the schematic: 41.6375 dB (at least 12) at fast_cold
row mu_high, met on the schematic: 1.0489 (at least 1) at fast_cold
row mu_low, met on the schematic: 1.0489 (at least 1) at fast_cold
row s11_band_high, met on the schematic: -11.2867 dB (at most -10) at fast_cold
row s11_band_low, met on the schematic: -10.6009 dB (at most -10) at fast_cold
row s21_flatness_high, missed on the schematic: 2.4787 dB (at most 1) at fast_cold
row s21_flatness_low, missed on the schematic: 3.1254 dB (at most 1) at fast_cold
row kick_ring_q_high, met on the schematic: 8.275 (at most 20) at fast_cold
row kick_ring_q_low, met on the schematic: 8.067 (at most 20) at fast_cold
```
