# aubade-chirp

aubade-chirp is a two-range transmit driver for the 57 to 64 GHz band in IHP
SG13G2. It takes the chirp at a 50 ohm single-ended input and drives the
50 ohm antenna feed of a presence and vital-sign radar sensor. Two
pseudo-differential npn13G2 cascodes give the gain, and three lumped
transformer models (k = 0.7, Q = 12) do all of the matching. Each primary
resonates the output capacitance of the cascode that drives it and feeds its
collectors through the center tap, so the design needs no choke or DC block.
A 1.2 V range pin switches both stages between the long range (full bias)
and the short range, which halves every stage current.

```
          balun_in           driver_stage          xfmr_inter          output_stage         balun_out
rfin ---> )||( ---------> CE/CB pair --------> )||( -----------> CE/CB pair ---------> )||( ---> rfout
50 ohm    sec. ct: bias1      | cb_bypass x2   pri. ct: vcc+cmim     | damped x2        pri. ct: vcc+cmim   50 ohm
                                               sec. ct: bias2
                 bias1, bias2 <--- bias_mirror <--- ibias (1.2 mA in), range (1.2 V)
```

The transformer matching with device-reactance compensation, the single
decoupled center tap that rejects the common mode, and the bypassed CB base
follow "A Broadband 300 GHz Power Amplifier in a 130 nm SiGe BiCMOS
Technology for Communication Applications" (T. Bücher et al., IEEE Journal of
Solid-State Circuits, 2022), Sections II, III and III-E.

## Results

All figures come from ngspice 45 on the IHP SG13G2 kit's device models. The
two cascode stages and both kinds of bypass cell are drawn (layout/core.py), and
every figure below simulates their extraction (capacitance only, from
`signoff`), with the strip and emitter-return inductances between them
computed from the drawn geometry. The bias mirror is not drawn and stays
schematic, and the transformers are models. The model row compares the
Verilog-A model, fitted at each corner from block runs of the extracted
stages, with a separate transistor run. The benches and corners are those of
signoff/aubade_chirp.toml, and the table is written by doc/figures.py from
the clean-clone CI run of commit e6c52d1 (see the end of this README), with
each row's status as signoff gave it. The range-toggle row gives at each
corner the slowest of the four settling times that range_settle prints (each
stage in both directions), as the datasheet's row does. signoff marks every
row "on the schematic" because the bias mirror, a cell of every bench, is
not drawn; the stages are extracted. doc/datasheet.md gives the electrical characteristics
with their curves.

| Corner | Process | res, cap, hbt | vcc | Temperature | Range pin high |
|---|---|---|---|---|---|
| tt | tt | typ | 2.5 V | 27 C | 1.2 V |
| slow_hot | ss | wcs | 2.375 V | 85 C | 1.08 V |
| slow_cold | ss | wcs | 2.375 V | -20 C | 1.08 V |
| fast_cold | ff | bcs | 2.625 V | -20 C | 1.32 V |

<!-- figures.py:results -->
| Row | Kind | Limit | tt | slow_hot | slow_cold | fast_cold | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| S21 at 60 GHz, high range | specification | at least 12 dB | 34.55 | 28.20 | 32.68 | 37.59 | sparam_high | met |
| OP1dB at 60 GHz into 50 ohm, high range | specification | at least 5 dBm | 7.85 | 5.96 | 7.71 | 9.45 | compression_high | met |
| OP1dB at 60 GHz into 50 ohm, low range | specification | at least -1 dBm | 3.67 | 0.62 | 2.70 | 7.72 | compression_low | met |
| Supply power, high range, largest from no drive up to OP1dB | specification | at most 70 mW (tt) | 65.9 |  |  |  | compression_high | met |
| Supply power, low range, largest from no drive up to OP1dB | specification | at most 37 mW (tt) | 35.6 |  |  |  | compression_low | met |
| Least mu from 1 to 200 GHz, high range | specification | at least 1 | 1.049 | 1.043 | 1.042 | 1.049 | sparam_high | met |
| Least mu from 1 to 200 GHz, low range | specification | at least 1 | 1.049 | 1.044 | 1.043 | 1.049 | sparam_low | met |
| Phase margin of the bias mirror's loop, each range | specification | at least 45 degrees | 71.3 | 86.0 | 75.7 | 60.0 | loop_gain | met |
| Each stage's collector current within 2% of final after a range toggle, both directions | specification | at most 100 ns | 8.5 | 9.1 | 8.3 | 11.4 | range_settle | met |
| Transient small-signal gain at 60 GHz, high range, typical corner | specification | at least 12 dB (tt) | 34.54 |  |  |  | compression_high | met |
| Transient small-signal gain at 60 GHz, high range | specification | at least 12 dB | 34.54 | 28.06 | 32.55 | 37.75 | compression_high | met |
| S21 at 60 GHz, high range, over mismatch | specification | at least 12 dB | 33.89 to 34.56 (10 samples) |  |  |  | sparam_high | met |
| Supply power, high range, no drive, over mismatch | specification | at most 70 mW | 62.0 to 68.7 (10 samples) |  |  |  | idle_high | met |
| Supply power, low range, no drive, over mismatch | specification | at most 37 mW | 31.9 to 36.2 (10 samples) |  |  |  | idle_low | met |
| Model against transistors, high-range OP1dB, absolute difference | specification | at most 1 dB | 0.11 | 0.04 | 0.11 | 0.05 | model_agreement | met |
| Largest S11 from 57 to 64 GHz, high range | stretch | at most -10 dB | -12.94 | -13.61 | -13.29 | -12.29 | sparam_high | met (stretch) |
| Largest S11 from 57 to 64 GHz, low range | stretch | at most -10 dB | -14.69 | -19.07 | -16.87 | -11.06 | sparam_low | met (stretch) |
| Half the S21 spread from 57 to 64 GHz, high range | stretch | at most 1 dB (tt) | 1.14 |  |  |  | sparam_high | missed (stretch) |
| Half the S21 spread from 57 to 64 GHz, low range | stretch | at most 1 dB (tt) | 1.01 |  |  |  | sparam_low | missed (stretch) |
| The driver's own compression at the chain's OP1dB, long range | project | at most 0.2 dB (slow_hot) |  | 0.17 |  |  | compression_high | met |
| The driver's own compression at the chain's OP1dB, short range | project | at most 0.2 dB (slow_hot) |  | 0.19 |  |  | compression_low | met |
| Peak Vcb of the output CB devices, -10 dBm available at 60 GHz, long range, 50 ohm | project | at most 3.8 V | 2.67 | 2.10 | 2.49 | 3.12 | saturation | met |
| Peak Vcb of the output CB devices, -10 dBm available at 60 GHz, long range, into a 3:1 load | project | at most 3.8 V (fast_cold) |  |  |  | 3.40 at phase=90 (worst of 4) | saturation_vswr | met |
| Peak Vcb of the output CB devices, -10 dBm available at 57 GHz, long range, into a 3:1 load | project | at most 3.8 V (fast_cold) |  |  |  | 3.32 at 57 GHz phase=90 (worst of 4) | saturation_vswr | met |
| Peak Vcb of the output CB devices, -10 dBm available at 64 GHz, long range, into a 3:1 load | project | at most 3.8 V (fast_cold) |  |  |  | 3.54 at 64 GHz phase=90 (worst of 4) | saturation_vswr | met |
| Peak Vcb of the output CB devices, -10 dBm available at 60 GHz, short range, 50 ohm | project | at most 3.8 V | 2.40 | 1.66 | 2.09 | 3.16 | saturation_low | met |
| Larger fall of the two output CB bases from idle, -10 dBm available, long range, 50 ohm | project | at most 100 mV | 50.2 | 25.4 | 37.0 | 54.0 | saturation | met |
| Larger fall of the two output CB bases, -10 dBm available at 60 GHz, long range, into a 3:1 load | project | at most 100 mV (fast_cold) |  |  |  | 74.4 at phase=90 (worst of 4) | saturation_vswr | met |
| Larger fall of the two output CB bases, -10 dBm available at 57 GHz, long range, into a 3:1 load | project | at most 100 mV (fast_cold) |  |  |  | 85.8 at 57 GHz phase=90 (worst of 4) | saturation_vswr | met |
| Larger fall of the two output CB bases, -10 dBm available at 64 GHz, long range, into a 3:1 load | project | at most 100 mV (fast_cold) |  |  |  | 65.1 at 64 GHz phase=90 (worst of 4) | saturation_vswr | met |
| Larger fall of the two output CB bases, -10 dBm available at 60 GHz, long range, into a 3:1 load at 90 degrees | project | at most 100 mV | 81.7 | 55.1 | 53.3 | 74.4 | saturation_vswr | met |
| Larger fall of the two output CB bases, -10 dBm available at 57 and 64 GHz, long range, into a 3:1 load at 90 degrees | project | at most 100 mV | 100.6 at 57 GHz phase=90 (worst of 2) | 76.4 at 57 GHz phase=90 (worst of 2) | 73.6 at 57 GHz phase=90 (worst of 2) | 85.8 at 57 GHz phase=90 (worst of 2) | saturation_vswr | missed |
| Each stage's short-range current over its long-range current | project | at least 0.45, at most 0.55 | 0.503 | 0.504 | 0.504 | 0.501 | range_settle | met |
| Driver collector current over 4.8 mA, long range, no drive | project | at least 0.95, at most 1.05 | 1.003 | 0.997 | 1.000 | 1.014 | idle_high | met |
| Output-stage collector current over 16.8 mA, long range, no drive | project | at least 0.95, at most 1.05 | 1.005 | 0.998 | 1.000 | 1.022 | idle_high | met |
| Driver collector current over 2.4 mA, short range, no drive | project | at least 0.95, at most 1.05 | 1.008 | 1.004 | 1.006 | 1.015 | idle_low | met |
| Output-stage collector current over 8.4 mA, short range, no drive | project | at least 0.95, at most 1.05 | 1.012 | 1.006 | 1.008 | 1.024 | idle_low | met |
| Largest Q of a ring after a kick, long range | project | at most 20 | 8.825 | 8.857 | 9.004 | 8.398 | kick_high | met |
| Largest Q of a ring after a kick, short range | project | at most 20 | 8.576 | 8.867 | 9.031 | 8.261 | kick_low | met |
| Gain margin of the bias mirror's loop, each range | project | at least 10 dB | 29.23 | 31.56 | 29.04 | 27.84 | loop_gain | met |
| Amplitude imbalance of the driver collectors at 60 GHz | project | at most 2 dB | 0.06 | 0.04 | 0.05 | 0.10 | imbalance | met |
| Phase imbalance of the driver collectors at 60 GHz, from 180 degrees | project | at most 30 degrees | 0.2 | 0.1 | 0.1 | 0.3 | imbalance | met |
| Amplitude imbalance of the output-stage collectors at 60 GHz | project | at most 2 dB | 0.05 | 0.02 | 0.03 | 0.08 | imbalance | met |
| Phase imbalance of the output-stage collectors at 60 GHz, from 180 degrees | project | at most 20 degrees | 0.1 | 0.2 | 0.2 | 0.0 | imbalance | met |
| Amplitude imbalance of the driver collectors, over mismatch | project | at most 2 dB | 0.08 to 1.09 (10 samples) |  |  |  | imbalance | met |
| Phase imbalance of the driver collectors, over mismatch | project | at most 30 degrees | 0.2 to 3.2 (10 samples) |  |  |  | imbalance | met |
| Amplitude imbalance of the output-stage collectors, over mismatch | project | at most 2 dB | 0.13 to 0.95 (10 samples) |  |  |  | imbalance | met |
| Phase imbalance of the output-stage collectors, over mismatch | project | at most 20 degrees | 0.3 to 2.5 (10 samples) |  |  |  | imbalance | met |
| Centre of the model's output-stage band-pass, fitted to its block run | project | at least 55 GHz, at most 66 GHz | 60.91 | 58.27 | 58.85 | 63.51 | output_band | met |

(Written by doc/figures.py from the clean-clone CI run of commit e6c52d1.)
<!-- figures.py:end -->

The rated-input figures of this README (the rows at -10 dBm available, the
breakdown table and the text that quotes them, from saturation,
saturation_low, saturation_vswr and make saturation-phases) come from
trapezoidal steps of 0.5 ps and do not converge: finer steps and tighter
tolerances raise the CB base fall and the Vcb peak, so the margin under
BVcbo at the rated input is not shown.

Every binding row of the specification holds at its corners. One project row
misses: into a 3:1 load at 57 GHz and 90 degrees the output CB bases fall
100.6 mV at tt against 100 mV (signoff/pending). The 3:1 rows were first
bound at fast_cold, where the collector-base peak is largest, but the fall
is largest at tt, so it is now held at every corner (doc/design_notes.md).
The stretch rows gate nothing: S11 meets its goal everywhere, and the
flatness misses at tt by 0.14 dB (long) and 0.015 dB (short).

A radar runs its chirp saturated, so the rated input matters more than the
1 dB point. At -10 dBm available at 60 GHz into 50 ohm the long range
delivers 9.47 to 11.34 dBm on 65.5 to 157.5 mW of DC power (PAE 8.6 to
14.3%), and the short range 6.92 to 11.79 dBm on 39.0 to 119.3 mW (PAE 12.4
to 17.8%) over the four corners (saturation and saturation_low). The
class-AB stages pump their own current up when saturated, so there the
range pin saves DC power but hardly any output power: at tt the short range
gives 10.46 dBm against 10.81 dBm, and at fast_cold 11.79 dBm against
11.34 dBm (signoff/pending).

Mismatch runs 10 fixed samples at tt: S21 at 60 GHz spans 33.89 to 34.56 dB
(sparam_high), and the no-drive supply power spans 61.99 to 68.73 mW in the
long range (idle_high) and 31.86 to 36.22 mW in the short range (idle_low).
Over 100 samples (make mismatch-100) one long-range sample draws 71.0 mW,
and on the schematic netlist one of the ten does (71.6 mW): both stage
currents move together there, so the mirror's reference sets the spread
(signoff/pending). The extraction merges the four CE units of each driver
half into one device, so the extracted runs draw one area error a driver
half instead of four (signoff/pending). Over the ten samples the driver's
collectors stay within 1.09 dB and 3.2 degrees and the output stage's within
0.95 dB and 2.5 degrees, and over 100 samples of a seed that CI does not use
(make imbalance-100) within 1.10 dB and 4.0 degrees and 1.05 dB and 2.7
degrees.

The short range draws 35.6 mW at tt up to its OP1dB, 1.4 mW under its
limit, which misses the design target of 2 mW and stands in signoff/pending
with its attempts in doc/design_notes.md. The long-range OP1dB at slow_hot
is 5.96 dBm, 0.96 dB over its limit, also a pending design target.

## Behavioural model

model/chirp_stage.va describes one stage for OpenVAF. The input drives a
resonator on two internal nodes, whose centre frequency, Q and gain come
from the stage's AC response. The amplitude of the resonator voltage is
taken from a two-pole low-pass of its square, and a tanh limiter with a
sharpness exponent acts on that envelope. Part of the signal can bypass the
limiter (the linear share), for a stage whose gain falls to a floor rather
than to zero. The phase moves in proportion to the compression (AM-PM), and
every parameter has a long and a short value, blended by a bias node that
follows the range pin with a 3 ns time constant. model/aubade_chirp_model.spice
chains two instances with the driver's ports, and the fitted .model cards
(chirp_driver and chirp_output) come from benches/model_agreement.py, which
writes them into its run folder.

The fit (measure/fit.py) takes each stage from its own block run at the
corner being judged. The output stage is driven through the interstage
transformer by a current with the driver's 4 kohm collector shunt and loads
into its balun and the 50 ohm feed, and the fit reads it from its bases to
the feed. The driver is driven from 50 ohm and loaded by the output stage in
its place, because the CB base network makes the output stage's input follow
its collector load, and it is read from the source to the output stage's
bases. Each limiter is fitted to the levels between 0.2 and 1.5 dB of its
own compression, and the block runs step only levels that land there. The
model chain then predicts the long-range OP1dB at 60 GHz, and a separate
transistor run steps three levels 2 dB apart around that prediction
(model_agreement, the row in the Results table).

The saturation of each stage follows a law of the drive frequency: its
logarithm moves by an exponent times x plus a curvature times x squared,
where x is the logarithm of the drive frequency over 60 GHz (limited
smoothly to 0.4, which moves it by under 1 % in the band). Fitted at
60 GHz alone, the model missed the transistors by up to 1.6 dB at 57 GHz
at fast_cold, so `make band-edges` and `make band-sweep` fit each stage's
law through its saturations fitted from block runs at 57 and 64 GHz. A
power law alone (no curvature) could not follow the driver, whose
saturation at slow_hot falls below 60 GHz and rises above it, and left the
model 1.08 dB low at 57 GHz there. Where the output stage compresses first,
the driver hardly compresses at the chain's 1 dB point, so the driver's
block run at a band edge also spans the window that its 60 GHz fit
predicts there, up to the rated input of -10 dBm and no further; where
the driver stays short of its window by then (64 GHz at slow_hot, 0.38 dB
at the rated input), its saturation there is the least that the run
allows, so the model's driver compresses at least as much as the
transistors (doc/design_notes.md). make band-edges (commit 00abd16,
passed) then holds the model within 0.68 dB of the transistors at both
edges at slow_hot and fast_cold, the largest miss at 57 GHz at slow_hot
(5.94 against 6.62 dBm, the model low); the transistors give at least
5.31 dBm at the band edges (64 GHz, slow_hot). The short-range fit at
60 GHz agrees with its transistors within 0.52 dB at every corner (make
low-range-fit, commit 00abd16, passed).

The model follows the transistors in a planted fault too. output_tune makes
the output balun's tuning capacitor 5.7 um square instead of 7.5 um, and the
centre of the output stage's fitted band-pass (output_band) moves from
63.5 to 68.3 GHz at fast_cold, past the project's 66 GHz bound (runs of
output_band on the third cut before and after the patch). The fault
check of `signoff run` applies it to a copy and reruns that row at every
corner. No other row was run on the fault.

## Breakdown

The table gives the highest voltage across each group of HBTs over the
whole hold at the rated maximum input, -10 dBm available at 60 GHz in the
long range into 50 ohm (saturation). The kit gives BVceo of 1.4 V minimum
and 1.6 V typical and BVcbo of 3.8 V minimum and 4.8 V typical ("SG13G2
Process Specification", Rev. 1.2, Section 3.1). The CB devices swing above
BVceo, which is safe only because their bases are held by the divider and
the bypass cells, so their Vcb is the figure to hold under BVcbo.

<!-- figures.py:breakdown -->
| Devices | Peak (V) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| output CB | Vce | 3.23 | 2.71 | 3.12 | 3.61 |
| output CB | Vcb | 2.67 | 2.10 | 2.49 | 3.12 |
| output CE | Vce | 1.30 | 1.18 | 1.15 | 1.47 |
| output CE | Vcb | 0.70 | 0.53 | 0.46 | 0.89 |
| driver CB | Vce | 2.04 | 1.80 | 2.01 | 2.24 |
| driver CB | Vcb | 1.30 | 1.10 | 1.23 | 1.44 |
| driver CE | Vce | 1.04 | 0.97 | 0.90 | 1.09 |
| mirror beta helper | Vce | 1.21 | 0.75 | 0.97 | 1.45 |
| mirror cascode | Vce | 0.77 | 0.88 | 1.03 | 0.73 |

(Written by doc/figures.py from the clean-clone CI run of commit e6c52d1.)
<!-- figures.py:end -->

Into a 3:1 load at fast_cold the output CB Vcb peaks at 3.54 V (64 GHz, 90
degrees, saturation_vswr), 0.26 V under the minimum BVcbo. In saturation
the output CB devices' own base current (out_cb_device_ib_ua) is up to
199 uA for the pair, but a saturated device also feeds its substrate pnp
from the base, and the base networks deliver up to 326 uA (fast_cold, into
50 ohm, out_cb_delivered_ua, from the bases' fall and the networks'
resistance). On the stiff long-range divider the bases fall at most 54 mV
into 50 ohm, and into 3:1 at most 85.8 mV at fast_cold but 100.6 mV at tt
(57 GHz, 90 degrees; signoff/pending), and every CB base settles within 4 mV over
the last 5 ns of the hold, so nothing runs away. The short range has no leg,
and its bases fall up to 150 mV (fast_cold, saturation_low) while its CB Vcb
stays at 3.16 V. The beta helper of the mirror sits at 1.45 V Vce at
fast_cold, inside its 5 kohm collector resistor and above the minimum BVceo,
with its base on the low-impedance ibias node.

## Ports

| Port | Kind | Level | Notes |
|---|---|---|---|
| rfin | input | 50 ohm single-ended | DC-grounded by the input balun |
| rfout | output | 50 ohm single-ended | DC-grounded by the output balun |
| vcc | supply | 2.5 V +-5% | the benches feed it through 0.5 nH and 0.2 ohm of package |
| gnd | ground | 0 V | one substrate ground |
| range | input | 1.2 V CMOS | low or open selects the long range, high the short range |
| ibias | input | 1.2 mA sourced into the pin | the benches draw it from vcc, so it counts in supply power |

## Design

Each stage is a CE pair under a CB pair. The CE side of a half is built from
separate npn13G2 instances (four Nx = 1 in the driver, seven Nx = 2 in the
output stage, 0.6 mA an emitter), because the kit draws a 10% area error for
every instance and only separate instances average it. The CB side of a half
is one larger device (Nx = 4 and Nx = 10), since every npn13G2 instance also
brings its own substrate network to the collector. Most of the current sits
in the output stage (16.8 mA against 4.8 mA in the driver), because the
output power is set by the output stage's own current. Its collectors see
about 370 ohm differential through the output balun, which is as high as the
slow_cold headroom allows.

Each CB base has its own port and its own divider leg, 0.72 of vcc in the
driver and 0.78 of vcc in the output stage. In the long range each output CB
base also gets a second 0.78 divider leg, switched in at both ends by
sg13_hv devices, which takes the base from 1.44 to 0.35 kohm, so the bases
fall at most about 100 mV under the saturated CB devices' base current. A
level shifter in the mirror, pulled up from vcc, drives the switch gates
from the range pin. The strip that joins the two bases
runs to a bypass cell at each end, and all of its inductance sits in the top
level (circuits/interconnect.spice, written by the layout script from the
drawn lengths). The drawn strip values are closed-form estimates that may be
off by a factor of two, so the output stage's CB bases do not rely on a
resonance with them. A 4 pF capacitor straight across the two bases holds
them together differentially from about 30 GHz up, and its bypass cells
(cb_bypass_damped) put about 3.3 ohm in series with each 1.4 pF, which damps
the loops that the bypasses, the strips and the cross capacitor form. The
core stays stable with the strips and emitter returns at half and at twice
their drawn values (make strip-sweep). The driver keeps the plain 1.4 pF
cb_bypass, which resonates its short end strips near the band, and a
0.49 pF capacitor with 10 ohm across its bases. The output stage adds an RC
snubber on each base and 8 kohm across its collectors, the driver 4 kohm.

A radar runs its chirp saturated, so the output stage is sized to survive
-10 dBm available at its input, the rated maximum, into 50 ohm and into a
3:1 antenna mismatch. Deep in saturation the class-AB output stage draws a
large second-harmonic current in common mode. The output balun's center tap
therefore series-resonates the primary's common-mode inductance near
120 GHz (about 50 fF with 2.5 ohm), which keeps that harmonic off the
collectors, and the output CB bases sit at 0.78 of vcc on their stiff
long-range divider, so the collector-base junctions stay under the minimum
BVcbo of 3.8 V. The interstage center tap reaches its 0.6 pF through 5 ohm,
which damps a common-mode resonance near 100 GHz.

The output balun's center tap is fed from vcc through a 300 pH line, damped
by about 100 ohm behind 1 pF. The area draw of an output CB device detunes
its half's collector tank and puts common mode on the output collectors.
With a short feed that common mode reached the interstage center tap
through vcc and pulled the driver's collectors up to 74 degrees apart over
100 mismatch samples. Behind the line the output collectors see 23 to 29 ohm
of common-mode impedance across the band with no resonance in it, and the
driver is no longer disturbed.

The input balun is larger than a plain match needs. Its secondary's winding
loss lowers the Q of the driver's input, whose reactance moves by about
20 ohm over the corners and ranges, so S11 stays under -10 dB everywhere.
That loss sits ahead of the driver, so the driver does not work harder at
the chain's 1 dB point.

The bias mirror holds two Nx = 1 reference units at the stage density and
switches two more in for the short range. The reference is cascoded to the CE
collector voltage, so it heats like the stage devices, and every reference
base carries 48 kohm of rppd while each stage feed is 48 kohm over its CE
emitter count, which cancels the base-current drop at any beta. The feeds are
kept this high on purpose, because they hold down the rise of the stage
currents under drive, which would otherwise take the short range past its
supply limit at compression. The ibias node carries 2 pF and a series 8 pF
with 50 ohm, which gives the mirror's loop at least 60 degrees of phase
margin. The range switches are a PMOS series switch and an NMOS pull-down in
the bases of the switched units. A PMOS is used because at slow_cold the pin
gives 1.08 V and an NMOS with its gate on range could not pass one Vbe.

The layout places the CE units of both halves in one row, interleaved so that
the two halves share a centroid, with the two halves mirrored about the
differential axis and the CB pair above the row. The emitter straps of the
two halves run side by side and never overlap, since stacked straps put
65 fF between the emitters and rang at 180 GHz. driver_core and output_core
hold each stage with its drawn strip and both bypass cells, for DRC and LVS
of the joints only.

![driver stage](doc/driver_stage.png)

![output stage](doc/output_stage.png)

| File | Contents |
|---|---|
| circuits/driver_stage.spice | driver cascode, its CB divider, damper and base feed |
| circuits/output_stage.spice | output cascode, its CB divider and switched long-range leg, cross capacitor, snubbers and base feed |
| circuits/cb_bypass.spice | the MIM bypass at one end of a driver CB base strip |
| circuits/cb_bypass_damped.spice | the damped MIM bypass of the output stage's CB base strips |
| circuits/bias_mirror.spice | reference, cascode, beta helper, loop compensation, range switches and the range level shifter of the output CB legs |
| circuits/coupled_pair.spice | the transformer model (Q and k given for whole windings) |
| circuits/top_level.spice | the driver, interstage, output and balun sections, and the top level, with the transformers and the strip inductors |
| circuits/aubade_chirp.spice | the top level together with its leaf cells |
| circuits/interconnect.spice | strip and emitter-return inductances, generated by layout/core.py |
| circuits/driver_core.spice, output_core.spice | each stage with its strip and bypass cells, for layout checks only |
| layout/core.py | the klayout.db script that draws the core from the kit's PCells |
| layout/plot.py | writes the two stage pictures in doc/ |
| benches/ | ngspice testbenches, one for each bench of the sign-off |
| benches/model_agreement.py, benches/model/ | the model's block runs, fit, model chain and transistor comparison, with their deck templates |
| model/ | the chirp_stage Verilog-A model and the two-stage model chain |
| measure/ | the Python measurements the benches call (S-parameters, stepped compression, saturation, ring fit, loop gain, model fit, mismatch spread) |
| doc/datasheet.md, doc/plots.py | the datasheet, and the script that draws its curves |
| sweeps/ | the recorded runs that are too long for CI |
| doc/records/ | what those runs printed, failures too |
| doc/design_review.rst | the design review's findings and the check that covers each |
| doc/design_notes.md | design failures met, with cause and fix |

## Use

Every command installs the Python packages from requirements.txt first, and
every command that simulates first builds the GDS with `make layout` and the
model with `make model`. Start with `make typical`, the main job at the
typical corner: it runs every transistor bench of the driver (S-parameters,
no-drive currents, compression, the rated drive into 50 ohm and into 3:1,
range toggle, kicks, mirror loop, imbalance and the output stage's band-pass
fit) in one `signoff sim` call on the machine's cores (JOBS=N sets fewer),
prints every figure, and judges each row only where it applies. A row bound
at slow_hot or fast_cold and a stretch row are printed with their tt figure
and gate nothing; the job fails when a run fails or a row that applies at tt
misses, unless signoff/pending holds that row open, which it prints as
open (as `signoff run` gives SIGNOFF OPEN). `make typical BENCHES="sparam_high idle_high"` narrows it, and
`make typical BENCHES=model_agreement` adds the model's run (about 7 CPU minutes at tt). Then
`make test` is the whole check.

| Command | What it does |
|---|---|
| `make layout` | draws the core into build/gds and writes build/interconnect.spice |
| `make model` | compiles model/chirp_stage.va with OpenVAF into build/model |
| `make interconnect` | copies the drawn inductances into circuits/interconnect.spice after a layout change |
| `make plots` | redraws doc/driver_stage.png and doc/output_stage.png |
| `make datasheet-plots` | redraws the datasheet's curves from the last `make signoff` and the band-sweep and band-edges records |
| `make figures RUN_NAME="..."` | rewrites the figure tables of this README and of the datasheet from the last `make signoff` and the band records (doc/figures.py), naming the run |
| `make typical` | runs the driver's transistor benches (all, or those in BENCHES) at the typical corner on JOBS cores, prints their figures and judges each row where it applies |
| `make test` | runs the measurement tests, prints signoff/pending, then runs `signoff run` whole on each configuration in signoff/ |
| `make ci-cost BEFORE=DIR AFTER=DIR` | writes doc/records/ci_cost.md from the sign-off folders of two whole CI runs (their clones' roots): each bench's simulation cost per corner and every row of every configuration side by side |
| `make strip-sweep` | the strip and the emitter-return inductances at half and twice their values, alone and together: mu and kick at fast_cold, compression at slow_hot |
| `make mismatch-100` | the no-drive supply power over 100 mismatch samples at tt |
| `make avalanche-hot` | long-range compression at 2.625 V and 85 C, with peak voltages and CB base shift |
| `make crossed-corners` | the short benches at corners that cross the locked ones |
| `make worst-seed` | compression at slow_hot on the mismatch sample with the lowest stage currents |
| `make mismatch-schematic` | the mismatch rows on the schematic netlist |
| `make low-range-fit` | the model fitted in the short range and compared with its own transistor run, at every corner |
| `make band-sweep` | the model's OP1dB from 57 to 64 GHz in both ranges at every corner, also as doc/records/band_sweep.csv |
| `make saturation-phases` | -10 dBm into a 3:1 load at eight phases and at 57, 60 and 64 GHz at fast_cold: peak Vcb, CB base sag, spurs and CB base settling |
| `make imbalance-100` | the imbalance between the halves over 100 mismatch samples at tt, on a seed that CI does not use, with its distribution |
| `make band-edges` | the model against transistor chains at 57 and 64 GHz at slow_hot and fast_cold, long range, also as doc/records/band_edges.csv |

The recorded runs keep their output in doc/records, failures too, each with
the commit it ran on and whether it passed; every record target takes
JOBS=N cores (the machine's by default), so records run side by side should
share the cores between them. doc/design_notes.md (Recorded runs) gives
what each says. Commit 7003d57 placed the compression ladders by the AC gain
and shortened the model's block runs; avalanche-hot, worst-seed,
low-range-fit, strip-sweep and band-edges ran again on 00abd16, whose
circuits and benches are those of b89f29d, and band-sweep did not. In
short: into 3:1 in the long range at eight phases and at 57, 60 and 64 GHz
the output CB Vcb stays at or under 3.54 V and the CB bases fall at most 85.8 mV
(saturation-phases, passed); the imbalance over 100 samples of another seed
stays within every row (imbalance-100, passed); the short-range model
agrees with its transistors within 0.52 dB at every corner (low-range-fit,
passed); every binding row holds at the crossed corners (crossed-corners,
passed); the model's least OP1dB from 57 to 64 GHz is 5.56 dBm long and
-0.57 dBm short, both at 64 GHz at slow_hot (band-sweep, commit 0754be6,
passed); the model holds within 0.68 dB of the transistors at 57 and
64 GHz at slow_hot and fast_cold (band-edges, passed). Five records fail. avalanche-hot fails only on
the driver-compression row, which binds at slow_hot and reads 0.31 dB at
2.625 V and 85 C, while the output CB bases there move 6.2 mV and OP1dB is
7.28 dBm, the same figures as with the old fixed ladder. The other four
stand in signoff/pending: one of 100 mismatch samples (mismatch-100) and one
of the ten schematic samples (mismatch-schematic) draw more than 70 mW at no
drive in the long range; at slow_hot over the worst-seed samples OP1dB holds
but the driver compresses up to 0.24 dB and three samples find no operating
point, one more than before the compression decks gained their AC run
(worst-seed); with the emitter returns at twice their drawn inductance,
alone or with the strips, the driver compresses 0.39 and 0.45 dB at the
chain's OP1dB at slow_hot (strip-sweep, whose mu and kick Q hold in all six
cases and whose compression figures equal those of 0754be6).

`signoff` is a tool this project needs and does not contain. It runs the
benches at the typical, slow and fast corners of process, supply and
temperature, with a short fixed-seed mismatch run, and holds each figure to
the specification's limits (signoff/aubade_chirp.limits.toml, an exact copy
of the locked limits). For each drawn cell it also runs DRC, LVS and the
extraction (signoff/driver_stage.toml, output_stage.toml, cb_bypass.toml, cb_bypass_damped.toml,
driver_core.toml and output_core.toml, one DC or AC row each). Only a last
line of SIGNOFF PASS is signed off. A failing row or part that stands in
signoff/pending gives SIGNOFF OPEN, which is not signed off. The list also
keeps the design targets that this version misses and the recorded runs
that fail, which no row of the sign-off judges. In the last whole run six
configurations ended in SIGNOFF PASS and aubade_chirp in SIGNOFF OPEN, on
the 3:1 CB base fall at tt, so this version is not signed off.

The ngspice simulator (version 45), OpenVAF, KLayout's Python module and the
IHP SG13G2 kit under $PDK_ROOT must be on the machine. The measurements read
ngspice's raw files through spicelib, which is licensed under the GPL 3.0.
CI runs `.ci/run`, which installs make (and KLayout's Python module where
$PYTHON_EXE lacks it), runs `make typical` narrowed to its short benches
(`BENCHES="sparam_high idle_high idle_low range_settle loop_gain"`) as a new
user would, and calls `make test`. The whole make typical would only run
the typical corner's long benches a second time, since make test runs
every bench at every corner.

CI is budgeted by the wall time of `.ci/run` on two cores, because a later
machine may have only two and CI has 120 minutes. The last whole
clean-clone run, of commit e6c52d1 on this project's 8-core machine pinned
to two cores (`taskset -c 0,1 bash .ci/run`, ../shared beside the clone, an
empty HOME, the rest of the machine idle), exited 0 in 50.0 minutes of wall
time and 97.2 CPU minutes (user plus system, `time` around `.ci/run`):
make typical (narrowed) exited 0, pytest 479 passed, the lock check PASS,
six configurations SIGNOFF PASS, and aubade_chirp SIGNOFF OPEN, because its
only miss (the 3:1 base fall at tt, 44 of 45 rows) stands in
signoff/pending; faults 3 of 3. Commit e6c52d1 changed only documents,
doc/figures.py and the descriptions of the 3:1 rows, and all 244 row
values of aubade_chirp in that run equal those of the clean-clone run of
b89f29d (49.1 minutes, 94.9 CPU minutes) in doc/records/ci_cost.md; the
other configurations were not compared. The run of commit 4637377, before
the compression ladders and the model's block runs were cut, took 127.9 CPU
minutes (28.4 minutes on five cores). Every row of every configuration in
it and in the run of b89f29d agrees within 0.0031 dB, and no row moved
outside the tolerances of doc/records/ci_cost.md (make ci-cost), which also
tables each bench's cost at each corner; doc/design_notes.md (CI at the
cost of its physics) says what was cut and what was tried and not kept.
The run misses the specification's aim of 30 minutes on two cores
(signoff/pending); its time on eight cores is that of the CI run that
lands this version. The commit after e6c52d1 writes the README's and the
datasheet's tables from its run, this paragraph and signoff/pending, and a
review commit (9b3d211) makes doc/figures.py read the settling row's bench
and figure from the row itself, with the same tables written from the run;
its tests ran on it, CI did not.

A fresh clone's whole `make typical` (commit b89f29d, an empty HOME, the
machine's 8 cores and nothing else running) exited 0 in 2.9 minutes of wall
time and 19.2 CPU minutes: 28 rows met where they apply, the rows bound at
slow_hot or fast_cold and the stretch rows printed only, and the 3:1 base
fall at tt printed as missed and open in signoff/pending.
