# Model and transistors at the band edges, long range

Written by sweeps/record.py from the run below; rerun the make target to renew it.

Command: `signoff sim sweeps/model.toml band_edges_long --corner slow_hot,fast_cold --samples 0 --out build/band_edges`

Exit status: 1. Rows not met or not measured: 1.

```
band_edges_long slow_hot: the command of bench band_edges_long exited with 1: model_agreement: only 0 levels lie between 0.2 and 1.5 dB of compression; see build/band_edges/spec/band_edges_long/slow_hot/command.log
band_edges_long fast_cold: the command of bench band_edges_long exited with 1: model_agreement: only 2 levels lie between 0.2 and 1.5 dB of compression; see build/band_edges/spec/band_edges_long/fast_cold/command.log
row model_op1db_band_edges_long, not measured: 2 of 2 runs gave no value: at slow_hot, the command of bench band_edges_long exited with 1: model_agreement: only 0 levels lie between 0.2 and 1.5 dB of compression; see build/band_edges/spec/band_edges_long/slow_hot/command.log
```
