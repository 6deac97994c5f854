# Every strip and emitter-return inductance times 2 at fast_cold

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Every strip and emitter-return inductance of circuits/interconnect.spice is multiplied by 2 in a copy of the project, and mu and the kick Q are read at fast_cold in both ranges (extracted stages).

Run on commit 00abd16, with uncommitted changes.

Command (in build/strip_sweep/both_x2): `signoff sim signoff/aubade_chirp.toml sparam_high sparam_low kick_high kick_low --corner fast_cold --samples 0 -j 2 --out build/strip`

Result: passed. Exit status: 0. Rows not met or not measured: 2.

```
sparam_high fast_cold: s21_60g_db=32.221, mu_min=1.0489, s11_band_max_db=-15.445, s21_flatness_db=2.4122
sparam_low fast_cold: s21_60g_db=27.802, mu_min=1.0489, s11_band_max_db=-12.083, s21_flatness_db=2.4337
kick_high fast_cold: ring_q=8.104, ring_ghz=203.1
kick_low fast_cold: ring_q=8.787, ring_ghz=204.3
row s21_60g_high, met on the schematic: 32.2206 dB (at least 12) at fast_cold
row mu_high, met on the schematic: 1.0489 (at least 1) at fast_cold
row mu_low, met on the schematic: 1.0489 (at least 1) at fast_cold
row s11_band_high, met on the schematic: -15.4446 dB (at most -10) at fast_cold
row s11_band_low, met on the schematic: -12.0834 dB (at most -10) at fast_cold
row s21_flatness_high, missed on the schematic: 2.4122 dB (at most 1) at fast_cold
row s21_flatness_low, missed on the schematic: 2.4337 dB (at most 1) at fast_cold
row kick_ring_q_high, met on the schematic: 8.104 (at most 20) at fast_cold
row kick_ring_q_low, met on the schematic: 8.787 (at most 20) at fast_cold
```
