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

Each CB base strip has a bypass cell at both ends, plain in the driver and
damped in the output stage, whose CB bases also carry a 4 pF cross
capacitor. The two stages and the bypass cells are drawn, and the
transformers are lumped coupled-inductor models (k = 0.7, Q = 12) placed
outside the drawn core.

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
| Available input power at 60 GHz, rated maximum | | | -10 | dBm |

At the rated maximum input, saturation, saturation_low, saturation_vswr and
make saturation-phases hold the output CB collector-base peak under the
3.8 V minimum BVcbo of the process ("SG13G2 Process Specification",
Rev. 1.2, Section 3.1) into 50 ohm in both ranges at every corner and into
a 3:1 antenna mismatch in the long range at fast_cold at eight phases and
at 57, 60 and 64 GHz, and every CB base settles within its hold. These
figures come from trapezoidal steps of 0.5 ps and do not converge: finer
steps and tighter tolerances raise the CB base fall and the Vcb peak, so
the margin under BVcbo at the rated input is not shown. In the short range
into 3:1 the Vcb exceeds 3.8 V at 57 GHz and 90 degrees at fast_cold, so
the short range is not rated into a mismatch.

## Electrical characteristics

<!-- figures.py:datasheet -->
| Parameter | Conditions | Min | Typ | Max | Unit | Run |
|---|---|---|---|---|---|---|
| Small-signal gain S21 | 60 GHz, long range | 28.20 | 34.55 | 37.59 | dB | sparam_high, extracted |
| Small-signal gain S21 | 60 GHz, short range | 21.79 | 28.51 | 32.07 | dB | sparam_low, extracted |
| Half the S21 spread | 57 to 64 GHz, long range | 1.14 | 1.14 | 2.35 | dB | sparam_high, extracted |
| Half the S21 spread | 57 to 64 GHz, short range | 1.01 | 1.01 | 2.68 | dB | sparam_low, extracted |
| Largest S11 | 57 to 64 GHz, long range | -13.61 | -12.94 | -12.29 | dB | sparam_high, extracted |
| Largest S11 | 57 to 64 GHz, short range | -19.07 | -14.69 | -11.06 | dB | sparam_low, extracted |
| Least mu | 1 to 200 GHz, both ranges | 1.042 | 1.049 | 1.049 |  | sparam_high and sparam_low, extracted |
| Output power at 1 dB compression | 60 GHz, long range | 5.96 | 7.85 | 9.45 | dBm | compression_high, extracted |
| Output power at 1 dB compression | 60 GHz, short range | 0.62 | 3.67 | 7.72 | dBm | compression_low, extracted |
| Power-added efficiency at OP1dB | 60 GHz, long range | 6.5 | 9.2 | 11.7 | % | compression_high, extracted |
| Power-added efficiency at OP1dB | 60 GHz, short range | 3.6 | 6.5 | 13.1 | % | compression_low, extracted |
| Output power at the rated input | -10 dBm available, 60 GHz, long range, 0.5 ps steps, not converged | 9.47 | 10.81 | 11.34 | dBm | saturation, extracted |
| Output power at the rated input | -10 dBm available, 60 GHz, short range, 0.5 ps steps, not converged | 6.92 | 10.46 | 11.79 | dBm | saturation_low, extracted |
| DC power at the rated input | -10 dBm available, 60 GHz, long range, 0.5 ps steps, not converged | 65.5 | 94.6 | 157.5 | mW | saturation, extracted |
| DC power at the rated input | -10 dBm available, 60 GHz, short range, 0.5 ps steps, not converged | 39.0 | 64.2 | 119.3 | mW | saturation_low, extracted |
| Power-added efficiency at the rated input | -10 dBm available, 60 GHz, long range, 0.5 ps steps, not converged | 8.6 | 12.6 | 14.3 | % | saturation, extracted |
| Power-added efficiency at the rated input | -10 dBm available, 60 GHz, short range, 0.5 ps steps, not converged | 12.4 | 17.2 | 17.8 | % | saturation_low, extracted |
| Transient small-signal gain | 60 GHz, long range | 28.06 | 34.54 | 37.75 | dB | compression_high, extracted |
| Driver compression at the chain's OP1dB | 60 GHz, long range | 0.17 | 0.35 | 0.45 | dB | compression_high, extracted |
| Driver compression at the chain's OP1dB | 60 GHz, short range | 0.11 | 0.16 | 0.25 | dB | compression_low, extracted |
| Supply power, no drive | long range | 60.1 | 64.5 | 69.8 | mW | idle_high, extracted |
| Supply power, no drive | short range | 30.9 | 32.9 | 35.3 | mW | idle_low, extracted |
| Largest supply power up to OP1dB | long range | 60.2 | 65.9 | 75.1 | mW | compression_high, extracted |
| Largest supply power up to OP1dB | short range | 31.8 | 35.6 | 45.3 | mW | compression_low, extracted |
| Driver collector current | long range, no drive | 4.79 | 4.82 | 4.87 | mA | idle_high, extracted |
| Output-stage collector current | long range, no drive | 16.77 | 16.88 | 17.17 | mA | idle_high, extracted |
| Short-range current over long-range current | the stage farther from 0.5 | 0.501 | 0.503 | 0.504 |  | range_settle, extracted |
| Settling within 2% after a range toggle | slowest stage, both directions | 8.3 | 8.5 | 11.4 | ns | range_settle, extracted |
| Mirror loop phase margin | least of both ranges | 60.0 | 71.3 | 86.0 | degrees | loop_gain, mirror schematic |
| Mirror loop gain margin | least of both ranges | 27.8 | 29.2 | 31.6 | dB | loop_gain, mirror schematic |
| Largest Q of a ring after a kick | both ranges | 8.4 | 8.8 | 9.0 |  | kick_high and kick_low, extracted |
| Driver amplitude imbalance | 60 GHz, long range | 0.04 | 0.06 | 0.10 | dB | imbalance, extracted |
| Driver phase imbalance | 60 GHz, long range | 0.07 | 0.16 | 0.30 | degrees | imbalance, extracted |
| Output-stage amplitude imbalance | 60 GHz, long range | 0.02 | 0.05 | 0.08 | dB | imbalance, extracted |
| Output-stage phase imbalance | 60 GHz, long range | 0.02 | 0.14 | 0.18 | degrees | imbalance, extracted |
| Peak output CB collector-base voltage | first level past OP1dB, long range | 1.55 | 1.86 | 2.23 | V | compression_high, extracted |
| Peak output CB collector-base voltage | -10 dBm available, 50 ohm, long range, 0.5 ps steps, not converged | 2.10 | 2.67 | 3.12 | V | saturation, extracted |
| Peak output CB collector-base voltage | -10 dBm available, 50 ohm, short range, 0.5 ps steps, not converged | 1.66 | 2.40 | 3.16 | V | saturation_low, extracted |
| Output CB base fall | -10 dBm available, 50 ohm, long range, 0.5 ps steps, not converged | 25.4 | 50.2 | 54.0 | mV | saturation, extracted |
| Output CB base fall | -10 dBm available, 50 ohm, short range, 0.5 ps steps, not converged | 10.8 | 102.9 | 150.4 | mV | saturation_low, extracted |
| Centre of the output stage's fitted band-pass | its block run | 58.27 | 60.91 | 63.51 | GHz | output_band, extracted |
| Model against transistors, OP1dB | 60 GHz, long range | 0.04 | 0.11 | 0.11 | dB | model_agreement, model and extracted |
| Peak output CB collector-base voltage | -10 dBm available into 3:1, four phases at 57, 60 and 64 GHz, long range, fast_cold, 0.5 ps steps, not converged | 2.79 | | 3.54 | V | saturation_vswr, extracted, 12 runs |
| Output CB base fall | -10 dBm available into 3:1, four phases at 57, 60 and 64 GHz, long range, fast_cold, 0.5 ps steps, not converged | 23.1 | | 85.8 | mV | saturation_vswr, extracted, 12 runs |
| Output CB base fall | -10 dBm available into 3:1 at 90 degrees, worst of 57, 60 and 64 GHz, long range, 0.5 ps steps, not converged | 73.6 | 100.6 | 100.6 | mV | saturation_vswr, extracted |
| Least OP1dB from 57 to 64 GHz | long range, behavioural model | 5.56 | 7.70 | 8.81 | dBm | make band-sweep, model fitted to the extracted stages |
| Least OP1dB from 57 to 64 GHz | short range, behavioural model | -0.57 | 2.49 | 7.66 | dBm | make band-sweep, model fitted to the extracted stages |
| OP1dB at the band edges | long range, transistors (slow_hot 57 GHz 6.62, slow_hot 64 GHz 5.31, fast_cold 57 GHz 10.16, fast_cold 64 GHz 8.50 dBm) | 5.31 | | 10.16 | dBm | make band-edges, extracted |
| Model against transistors at the band edges | long range, 57 and 64 GHz, slow_hot and fast_cold | 0.24 | | 0.68 | dB | make band-edges, model and extracted |

(Written by doc/figures.py from the clean-clone CI run of commit e6c52d1.)
<!-- figures.py:end -->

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
and its range is over the corners of those least values. The table is
written by doc/figures.py from the clean-clone CI run of commit e6c52d1 and,
for the band, from make band-edges (commit 00abd16, passed) and make
band-sweep (commit 0754be6, passed, run before the model bench's block runs
were shortened and not rerun). The
flatness rows are specified at tt only, and both stretch figures miss there
(half the S21 spread 1.14 dB long and 1.01 dB short). The short range has
no switched CB leg, so its bases fall up to 150 mV at the rated input into
50 ohm. At the rated input the short range gives about the output power of
the long range on less DC power: once saturated, the class-AB stages raise
their own currents, so the range pin then sets the power drawn rather than
the power delivered.

## Curves

The curves are drawn by doc/plots.py (make datasheet-plots) from the
clean-clone CI run named under the table above and from the band records.

S21 and S11 from 50 to 70 GHz on a linear axis (left), and S21, S11 and mu
from 1 to 200 GHz (right), of both ranges at the four corners (sparam_high
and sparam_low, extracted stages):

![S-parameters](s_parameters.png)

Output power, gain and power-added efficiency against available input power
at 60 GHz (compression_high and compression_low, extracted stages; each
corner holds the small-signal level and the three or four levels 2 dB apart
around its own 1 dB point), with
the output power and PAE held at the rated input of -10 dBm (crosses,
saturation and saturation_low):

![Compression](compression.png)

OP1dB across the band from the behavioural model, fitted at each corner
with its saturation law from block runs at 57 and 64 GHz (make band-sweep,
commit 0754be6), with the transistor OP1dB of the long range at 57 and
64 GHz at slow_hot and fast_cold (make band-edges, commit 00abd16, whose
model bench holds shorter block runs), where the model lies within 0.68 dB
of the transistors (at 57 GHz at slow_hot, the model low):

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
| center_frequency | GHz | 59.48 | 60.25 | 60.91 | 60.89 |
| quality_factor | | 4.11 | 4.44 | 3.96 | 3.99 |
| gain | V/V | 6.09 | 4.41 | 17.69 | 12.22 |
| saturation | V | 0.091 | 1.342 | 2.02 | 1.22 |
| sharpness | | 3.98 | 0.60 | 1.91 | 1.07 |
| am_pm | degrees/dB | -1.15 | 16.16 | -11.98 | -1.94 |
| linear_share | | 0.64 | 0.00 | 0.00 | 0.51 |

(Typed from model_cards.spice of the long-range model_agreement run at tt of
the clean-clone CI run of commit e6c52d1, whose block runs hold their levels
for less time than those of e65e68f, which moved the driver's sharpness from
4.01 to 3.98 and no other value by more than 0.01, and of the short-range run at tt of
make low-range-fit, commit b9c5fad; both fitted to the extracted stages at
60 GHz, with no frequency exponent or curvature.) The driver's input
resistance is 50 ohm and its output resistance 1 ohm, the output stage's
1 Mohm and 50 ohm.

The gain runs from the voltage across the input resistance to the
open-circuit output at the resonator peak, and the saturation is the
open-circuit output amplitude that the limiter approaches. A large linear
share stands for a gain that falls to a floor rather than to zero. In the
long range the driver's gain does so because the output stage's input draws
more current once the output stage saturates, and it levels off about 2 dB
down.
