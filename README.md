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
50 ohm    sec. ct: bias1      | cb_bypass x2   pri. ct: vcc+cmim     | cb_bypass x2     pri. ct: vcc+cmim   50 ohm
                                               sec. ct: bias2
                 bias1, bias2 <--- bias_mirror <--- ibias (1.2 mA in), range (1.2 V)
```

The transformer matching with device-reactance compensation, the single
decoupled center tap that rejects the common mode, and the bypassed CB base
follow "A Broadband 300 GHz Power Amplifier in a 130 nm SiGe BiCMOS
Technology for Communication Applications" (T. Bücher et al., IEEE Journal of
Solid-State Circuits, 2022), Sections II, III and III-E.

## Results

All figures come from ngspice 45 runs of the schematic netlist (the
hand-written subcircuits with their estimated wire capacitance and the
top-level interconnect estimates) on the IHP SG13G2 kit's device models, at
the corners below. Nothing has been drawn or extracted yet, so no figure comes
from a layout, and the behavioural model is not written yet. The benches and
corners are those of signoff/aubade_chirp.toml.

| Corner | Process | res, cap, hbt | vcc | Temperature | Range pin high |
|---|---|---|---|---|---|
| tt | tt | typ | 2.5 V | 27 C | 1.2 V |
| slow_hot | ss | wcs | 2.375 V | 85 C | 1.08 V |
| slow_cold | ss | wcs | 2.375 V | -20 C | 1.08 V |
| fast_cold | ff | bcs | 2.625 V | -20 C | 1.32 V |

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| S21 at 60 GHz, long range | at least 12 dB | 35.25 | 28.69 | 33.20 | 39.06 | sparam_high |
| OP1dB at 60 GHz, long range | at least 5 dBm | 7.13 | 5.07 | 6.33 | 8.75 | compression_high |
| OP1dB at 60 GHz, short range | at least -1 dBm | 2.27 | -0.55 | 1.34 | 4.52 | compression_low |
| Supply power up to OP1dB, long range | at most 70 mW (tt) | 57.3 | | | | compression_high |
| Supply power up to OP1dB, short range | at most 37 mW (tt) | 33.8 | | | | compression_low |
| Least mu, 1 to 200 GHz, long range | above 1 | 1.032 | 1.025 | 1.025 | 1.041 | sparam_high |
| Least mu, 1 to 200 GHz, short range | above 1 | 1.032 | 1.026 | 1.025 | 1.042 | sparam_low |
| Slowest stage settling after a range toggle | at most 100 ns | 7.9 | 5.5 | 6.9 | 11.3 | range_settle |
| Transient gain at 60 GHz, long range | at least 12 dB | 35.21 | 28.57 | 33.08 | 39.13 | compression_high |
| Model against transistors, OP1dB | within 1 dB | not built | | | | model_agreement |
| S11, 57 to 64 GHz, long range (stretch) | at most -10 dB | -11.45 | -9.94 | -10.16 | -15.84 | sparam_high |
| S11, 57 to 64 GHz, short range (stretch) | at most -10 dB | -13.12 | -11.60 | -11.09 | -11.65 | sparam_low |
| Half the S21 spread, 57 to 64 GHz (stretch) | at most 1 dB (tt) | 1.04 long, 0.80 short | | | | sparam_high, sparam_low |

The stretch rows gate nothing. The long-range S11 at slow_hot and the
long-range flatness at tt miss their stretch goals.

Mismatch runs 10 fixed seeds at tt: S21 at 60 GHz spans 34.73 to 35.58 dB
(sparam_high), and the no-drive supply power spans 49.8 to 58.0 mW in the long
range (idle_high) and 28.6 to 31.8 mW in the short range (idle_low).

The project adds its own rows, met at every corner: each stage's short-range
current is 0.501 to 0.503 of its long-range current (range_settle, limit 0.45
to 0.55), and each stage current lies within 1% of its target in both ranges
(idle_high and idle_low, limit 5%).

At the long-range OP1dB the highest CB collector-emitter voltage is 2.53 V at
tt and 3.04 V at fast_cold (compression_high), above BVceo (1.6 V typical)
and below BVcbo (4.8 V typical, 3.8 V minimum). At fast_cold the output CB
pair then returns 10 uA of base current and its base moves 11 mV, inside the
20 mV that the divider is sized for. The thinnest margins are the long-range
OP1dB at slow_hot (0.07 dB) and the short-range OP1dB at slow_hot (0.45 dB).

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
separate npn13G2 Nx = 2 instances (three in the driver, five in the output
stage), because the kit draws a 10% area error for every instance and only
separate instances average it. The CB side of a half is one larger device
(Nx = 6 and Nx = 10), since every npn13G2 instance also brings its own
substrate network to the collector, and five of them would take about
107 ohm off a 125 ohm half load at 60 GHz.

The CB bases sit at 0.72 of vcc on an rppd divider of 0.5 mA. Their strip
runs to a cb_bypass capacitor at each end, and the strip and the emitter
returns are estimated at the top level (15 and 25 pH of strip, 8 pH of
emitter return), where extraction keeps them. The output stage adds an RC
snubber on its CB base, and both vcc center taps reach their capacitor
through about 10 ohm, which damps a common-mode resonance near 100 GHz.

The bias mirror holds two Nx = 1 reference units at the stage density
(0.6 mA an emitter) and switches two more in for the short range. The
reference is cascoded to the CE collector voltage, so it heats like the stage
devices, and every reference base carries 48 kohm of rppd while each stage
feed is 48 kohm over its CE emitter count, which cancels the base-current drop
at any beta. The feeds are kept this high on purpose, because they hold down
the rise of the stage currents under drive, which would otherwise take the
short range past its supply limit at compression. The range switches are a
PMOS series switch and an NMOS pull-down in the bases of the switched units.
A PMOS is used because at slow_cold the pin gives 1.08 V and an NMOS with its
gate on range could not pass one Vbe.

| File | Contents |
|---|---|
| circuits/driver_stage.spice | driver cascode, its CB divider and base feed |
| circuits/output_stage.spice | output cascode, its CB divider, snubber and base feed |
| circuits/cb_bypass.spice | the MIM bypass at one end of a CB base strip |
| circuits/bias_mirror.spice | reference, cascode, beta helper and range switches |
| circuits/coupled_pair.spice | the transformer model (Q and k given for whole windings) |
| circuits/aubade_chirp.spice | the top level with the transformers and estimated interconnect |
| benches/ | ngspice testbenches, one for each bench of the sign-off |
| measure/ | the Python measurements the benches call (S-parameters, stepped compression) |
| doc/design_review.rst | the design review's findings and the check that covers each |
| doc/design_notes.md | design failures met, with cause and fix |

## Use

Both commands install the Python packages from requirements.txt first.

| Command | What it does |
|---|---|
| `make typical` | runs every bench of the driver at the typical corner on the schematic and prints its figures and rows |
| `make test` | runs the measurement tests, prints signoff/pending, then runs `signoff run signoff/aubade_chirp.toml` whole |

`signoff` is a tool this project needs and does not contain. It runs the
benches at the typical, slow and fast corners of process, supply and
temperature, with a short fixed-seed mismatch run, and holds each figure to
the specification's limits (signoff/aubade_chirp.limits.toml, an exact copy
of the locked limits). Only a last line of SIGNOFF PASS is signed off. While
rows or parts stand in signoff/pending the verdict is SIGNOFF OPEN.

The ngspice simulator (version 45) and the IHP SG13G2 kit under $PDK_ROOT
must be on the machine. CI runs `.ci/run`, which installs make and calls
`make test`.
