# aubade-chirp datasheet

aubade-chirp is a 57 to 64 GHz transmit driver for the antenna feed of a
presence and vital-sign radar sensor, built in IHP SG13G2. It takes the
chirp at a 50 ohm single-ended input and delivers at least 5 dBm at 1 dB
compression into the 50 ohm feed. A 1.2 V range pin halves the bias of both
stages for the short range, which tracks close targets on about half the
power. Two pseudo-differential npn13G2 cascodes give the gain, coupled by an
input balun, an interstage transformer and an output balun, and an HBT
mirror sets both stage currents from one reference current.

## Block diagram

```
           input balun        driver_stage         interstage          output_stage        output balun
rfin ----> )||( ----------> CE/CB pair --------> )||( ------------> CE/CB pair ---------> )||( ----> rfout
50 ohm                      4.8 mA (2.4 mA)                          16.8 mA (8.4 mA)                 50 ohm
                 bias1, bias2 <---- bias_mirror <---- ibias (1.2 mA), range (1.2 V)
```

Each CB base strip has a cb_bypass cell at both ends. The two stages and the
bypass cells are drawn, and the transformers are lumped coupled-inductor
models (k = 0.7, Q = 12) placed outside the drawn core.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| rfin | input | 50 ohm single-ended | DC-grounded by the input balun |
| rfout | output | 50 ohm single-ended | DC-grounded by the output balun |
| vcc | supply | 2.5 V | feeds both center taps and the mirror |
| gnd | ground | 0 V | substrate and return |
| range | input | 1.2 V CMOS | low or open: long range, high: short range |
| ibias | input | 1.2 mA into the pin | reference current of the mirror, drawn from vcc in the testbenches |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vcc | 2.375 | 2.5 | 2.625 | V |
| Temperature | -20 | 27 | 85 | C |
| Range pin high level | 1.08 | 1.2 | 1.32 | V |
| Reference current into ibias | | 1.2 | | mA |
| Frequency | 57 | | 64 | GHz |

## Electrical characteristics

| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Small-signal gain S21 | 60 GHz, long range | 29.09 | 35.82 | 39.21 | dB | sparam_high, extracted |
| Small-signal gain S21 | 60 GHz, short range | 22.37 | 29.33 | 33.09 | dB | sparam_low, extracted |
| Half the S21 spread | 57 to 64 GHz, long range | 1.25 | 1.25 | 2.60 | dB | sparam_high, extracted |
| Largest S11 | 57 to 64 GHz, long range | -13.25 | -10.69 | -6.88 | dB | sparam_high, extracted |
| Largest S11 | 57 to 64 GHz, short range | -11.38 | -7.79 | -5.18 | dB | sparam_low, extracted |
| Least mu | 1 to 200 GHz, both ranges | 1.040 | 1.049 | 1.049 | | sparam_high, sparam_low, extracted |
| Output power at 1 dB compression | 60 GHz, long range | 6.64 | 8.70 | 10.73 | dBm | compression_high, extracted |
| Output power at 1 dB compression | 60 GHz, short range | 0.38 | 3.84 | 8.44 | dBm | compression_low, extracted |
| Least output power at 1 dB compression | 57 to 64 GHz, long range | 6.40 | 8.16 | 9.89 | dBm | band_sweep_long, model |
| Least output power at 1 dB compression | 57 to 64 GHz, short range | 0.06 | 3.90 | 7.87 | dBm | band_sweep_short, model |
| Transient small-signal gain | 60 GHz, long range | 28.95 | 35.81 | 39.37 | dB | compression_high, extracted |
| Driver compression at the chain's OP1dB | 60 GHz, long range | 0.13 | 0.30 | 0.53 | dB | compression_high, extracted |
| Supply power, no drive | long range | 56.0 | 59.3 | 62.9 | mW | idle_high, extracted |
| Supply power, no drive | short range | 30.5 | 32.4 | 34.5 | mW | idle_low, extracted |
| Largest supply power up to OP1dB | long range | 56.3 | 61.1 | 69.8 | mW | compression_high, extracted |
| Largest supply power up to OP1dB | short range | 31.5 | 35.3 | 46.5 | mW | compression_low, extracted |
| Driver collector current | long range, no drive | 4.79 | 4.82 | 4.87 | mA | idle_high, extracted |
| Output-stage collector current | long range, no drive | 16.74 | 16.76 | 16.84 | mA | idle_high, extracted |
| Short-range current over long-range current | each stage | 0.501 | 0.503 | 0.504 | | range_settle, idle_low, extracted |
| Settling within 2% after a range toggle | slowest stage, both directions | 5.7 | 6.2 | 10.2 | ns | range_settle, extracted |
| Mirror loop phase margin | least of both ranges | 60.0 | 71.3 | 86.0 | degrees | loop_gain, mirror schematic |
| Mirror loop gain margin | least of both ranges | 27.8 | 29.2 | 31.6 | dB | loop_gain, mirror schematic |
| Largest Q of a ring after a kick | both ranges | 8.3 | 8.6 | 9.1 | | kick_high, kick_low, extracted |
| Output-stage amplitude imbalance | 60 GHz, long range | 0.02 | 0.03 | 0.04 | dB | imbalance, extracted |
| Output-stage phase imbalance | 60 GHz, long range | 0.12 | 0.28 | 0.48 | degrees | imbalance, extracted |
| Peak output CB collector-base voltage | first level past OP1dB, long range | 1.83 | 2.07 | 2.95 | V | compression_high, extracted |
| Model against transistors, OP1dB | 60 GHz, long range | 0.005 | 0.08 | 0.14 | dB | model_agreement, model and extracted |
| Model against transistors, OP1dB | 60 GHz, short range | 0.04 | 0.19 | 0.29 | dB | make low-range-fit, model and extracted |

Min and max are the extremes over the four sign-off corners (tt at 2.5 V and
27 C, slow_hot at 2.375 V and 85 C, slow_cold at 2.375 V and -20 C,
fast_cold at 2.625 V and -20 C, with slow and fast process, passives and
HBTs together), and typ is tt. Every figure comes from ngspice 45 on the
kit's device models, with the two stages and the bypass cells simulated from
their extraction (capacitance only) and the strip inductances computed from
the drawn geometry. The bias mirror is simulated as a schematic and the
transformers as models. The Run column names the bench, of
signoff/aubade_chirp.toml or, for the band sweep and the short-range fit, of
sweeps/model.toml through its make target. Figures marked model come from the
behavioural model fitted to block runs of the extracted stages at the same
corner.

The mirror loop's margins are the least of the two ranges at each corner,
and its range is over the corners of those least values. The short-range
model agreement comes from the recorded make target, not from CI.

## Curves

The curves are drawn by doc/plots.py (make datasheet-plots) from the
clean-clone CI run of this version and the band-sweep record.

S21, S11 and mu of both ranges at the four corners (sparam_high and
sparam_low, extracted stages):

![S-parameters](s_parameters.png)

Output power and gain against available input power at 60 GHz
(compression_high and compression_low, extracted stages):

![Compression](compression.png)

OP1dB across the band from the behavioural model, fitted at each corner
(make band-sweep):

![Band sweep](band_sweep.png)

Stage currents through the two range toggles (range_settle, extracted
stages):

![Range toggle](range_settle.png)

The drawn driver and output stages (layout/core.py):

![driver stage](driver_stage.png)

![output stage](output_stage.png)

## Behavioural model

model/chirp_stage.va is one stage for OpenVAF, and model/aubade_chirp_model.spice
chains two of them with the driver's ports (vcc and ibias are not modelled).
A deck loads the compiled model, includes the chain and the fitted cards
chirp_driver and chirp_output, and runs the transient in steps of 0.1 ps or
less, because the envelope reads low with coarser steps. benches/model_agreement.py
fits the cards at any corner and writes them to its run folder as
model_cards.spice. The fitted values at tt are:

| Parameter | Unit | Driver, long | Driver, short | Output stage, long | Output stage, short |
|---|---|---|---|---|---|
| center_frequency | GHz | 59.75 | 60.55 | 61.31 | 61.25 |
| quality_factor | | 5.18 | 5.47 | 3.88 | 3.93 |
| gain | V/V | 7.04 | 4.86 | 17.79 | 12.27 |
| saturation | V | 0.101 | 0.843 | 2.50 | 1.21 |
| sharpness | | 3.74 | 0.75 | 1.51 | 1.07 |
| am_pm | degrees/dB | 0.84 | 20.08 | -9.81 | -1.64 |
| linear_share | | 0.69 | 0.00 | 0.00 | 0.52 |

(make band-sweep, tt, fitted to the extracted stages.) The driver's input
resistance is 50 ohm and its output resistance 1 ohm, the output stage's
1 Mohm and 50 ohm.

The gain runs from the voltage across the input resistance to the
open-circuit output at the resonator peak, and the saturation is the
open-circuit output amplitude that the limiter approaches. A large linear
share stands for a gain that falls to a floor rather than to zero. In the
long range the driver's gain does so because the output stage's input draws
more current once the output stage saturates, and it levels off about 2 dB
down.
