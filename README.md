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

RESULTS_TABLE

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
devices, and every reference base carries 24 kohm of rppd while each stage
feed is 24 kohm over its CE emitter count, which cancels the base-current drop
at any beta. The range switches are a PMOS series switch and an NMOS
pull-down in the bases of the switched units. A PMOS is used because at
slow_cold the pin gives 1.08 V and an NMOS with its gate on range could not
pass one Vbe.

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
