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

At the rated maximum input, into 50 ohm in both ranges at every corner and
into a 3:1 antenna mismatch at fast_cold at eight phases and at 57, 60 and
64 GHz (saturation, saturation_low, saturation_vswr and make
saturation-phases), the output CB collector-base junctions stay under the
minimum BVcbo of 3.8 V of the process ("SG13G2 Process Specification",
Rev. 1.2, Section 3.1), and every CB base settles within its hold.

## Electrical characteristics

<!-- figures.py:datasheet -->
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
and its range is over the corners of those least values. The figures come
from the clean-clone CI run of commit 0bd3168, in which the model agreement
at fast_cold gave no value (README). The flatness rows
are specified at tt only. Two stretch figures miss (half the S21 spread at
tt, 1.14 dB long and 1.02 dB short).

## Curves

The curves are drawn by doc/plots.py (make datasheet-plots) from the
clean-clone CI run named under the table above and from the band records.

S21 and S11 from 50 to 70 GHz on a linear axis (left), and S21, S11 and mu
from 1 to 200 GHz (right), of both ranges at the four corners (sparam_high
and sparam_low, extracted stages):

![S-parameters](s_parameters.png)

Output power, gain and power-added efficiency against available input power
at 60 GHz (compression_high and compression_low, extracted stages), with
the output power and PAE held at the rated input of -10 dBm (crosses,
saturation and saturation_low):

![Compression](compression.png)

OP1dB across the band: the lines are the behavioural model fitted at each
corner (make band-sweep), the points the transistors at 57 and 64 GHz at
slow_hot and fast_cold (make band-edges):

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
