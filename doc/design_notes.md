# Design notes

Failures met while building the driver, each with its cause and fix. Figures
name the run that produced them.

## Transformer Q came out twice the intended value
The first coupled_pair gave each half-winding a resistance of pi f0 L / (2 Q),
so a whole winding had Q = 24 at 60 GHz and the tuned loss was 0.52 dB instead
of the 1.03 dB floor. The coupled_pair tests caught it (Re Z11 was half of
wL/12). The half-winding resistance is now pi f0 L / Q, which gives Q = 12 for
the whole winding whatever the coupling h between its halves. The output-stage
harness had been tuned with q = 6 to stand in for a true Q of 12 while the
fault was open.

## cap_cmim, cparasitic and the MOS devices are subcircuits
The first cb_bypass and top level instanced cap_cmim with C lines, and ngspice
stopped with "unknown parameter (cap_cmim)". Every kit device except the plain
R, L and K elements is a subcircuit and needs an X instance.

## Output stage loses most of its load to substrate networks
Five Nx = 2 CB devices a half put five substrate networks of the kit's npn13G2
(Rsub = 300 + 100 Nx in series with Csub) on each collector, about 107 ohm in
parallel at 60 GHz against a 125 ohm half load. One Nx = 10 CB device a half
leaves about 1.4 kohm. The CB area error does not set the stage current, so
the CB side needs no averaging and the CE side keeps five separate instances.

## Common-mode ring at 100 GHz in the output stage
A kick into the output stage at fast_cold (harness in the output-stage block
run, 2 mA for 2 ps into cbb, ct, op and ep) rang at about 100 GHz with a Q of
about 65, and with the over-optimistic transformer model it oscillated with
3.1 V peak to peak on the collectors. The differential mu does not see it. The
cascode shows negative common-mode conductance at its collectors from 80 to
180 GHz (-24.7 mS at 164 GHz at fast_cold), and the balun primary halves with
the stage output capacitance form a common-mode tank near 100 GHz. About
10 ohm of rppd in series with the center-tap capacitor of the output balun
kills the ring in about 0.1 ns. A 19 ohm and 0.49 pF snubber at the CB base
strip removes the dip from 150 to 180 GHz.

## Bias mirror
- A 10 um PMOS series switch left the short-to-long ratio at 0.5028 at tt.
  20 um in four fingers brings it to 0.5017.
- On the way back to the long range the base pull-down fought the PMOS while
  its gate rose, and the driver current dipped to 3.07 mA at slow_cold. A weak
  0.3/1 um pull-down limits the dip to 3.37 mA.
- The beta helper reached a Vce of 1.63 V at fast_cold, above the model's
  vce_max of 1.6 V. A 5 kohm collector resistor holds it at 1.47 V.
- In the long range the two switched reference units carry no current at all.
  A bleed current would show as a ratio error, so none was added. Their
  self-heating did not stall in any run at any corner.
- ngspice 45 returns 0 from a meas avg whose window lies past the end of the
  data instead of failing, so range_settle averages masked samples and stops
  with an error when a window is empty.

## Driver stage alone is only potentially stable
The bare driver cascode had a least mu of 0.953 near 30 GHz at tt (driver
block run, .sp from 1 to 200 GHz). A 2 kohm rppd across its collectors costs
about 0.4 dB of gain and lifts the block's mu to 1.05 at every corner and in
both ranges.

## A hot reference starves the stage
A stand-in mirror with a beta helper on an uncascoded reference put the
reference collectors at about 1.7 V, and its extra self-heating left the
driver at 2.99 mA a half instead of 3.6 mA (driver block run, tt). The real
mirror cascodes its reference to about 0.92 V and the stage currents land
within 1.3% of target at every corner (idle_high and idle_low, schematic).

## Output stage reflects more than it takes with a plain 50 ohm load
Loaded by 50 ohm per collector instead of its balun, the output stage showed
|S22| of 1.025 and the driver block run gave a chain mu of 0.975 from 44 to
62 GHz. With the output balun in place the whole driver keeps mu above 1.02
from 1 to 200 GHz at every corner (sparam_high and sparam_low, schematic), so
no shunt was added. The margin is thin, and the strip sweep that is to watch it
is not built yet.

## Gear integration loses 0.25 dB at 60 GHz
At -40 dBm the stepped bench gave -12.01 dBm out with gear at 0.5 ps steps,
against -11.77 dBm with trapezoidal steps of 1 ps and -11.75 dBm from an AC
analysis of the same deck (tt, schematic). Gear damps a 60 GHz tone, so the
compression benches integrate with the trapezoidal rule at 1 ps.

## First drive schedule never reached compression
The chain came out at 35 dB of S21 at tt, not the 21 dB of the plan, so a
schedule centred on -13 dBm in was 13 dB too high and the next one, up to
-26 dBm, stopped 0.1 dB short of the 1 dB point. The levels now run from
-36 to -18 dBm in 2 dB steps after a -50 dBm small-signal level, which
covers the gain spread between slow_hot and fast_cold.

## Compression bench ran past its time-out
With reltol 1e-4 the 300 ns stepped transient had not finished after 15
minutes at tt, because the step control resolves every harmonic once the
stage compresses (19,000 points in 4 ns at 4 dB of compression). At reltol
1e-3 with steps of 0.5 ps at most, four levels checked against reltol 1e-4
agreed within 0.02 dB up to the 1 dB point and within 0.07 dB at 4 dB of
compression, in a third of the time. The compression benches set that
tolerance themselves, and the run limit is 30 minutes.

## Short range over its supply limit at compression
With the stage feeds at 24 kohm per CE emitter, the short range drew
41.1 mW at its OP1dB of 6.3 dBm against the 37 mW limit (compression_low,
tt, schematic). The stages run class AB, and the stiff Vbe bias lets their
average current climb with drive. Doubling every feed and every reference
base resistor keeps the base-current compensation exact and turns the rising
base current into a larger Vbe drop. At 48 kohm per emitter the short range
draws 33.8 mW at an OP1dB of 2.3 dBm. At 96 kohm it drew 31.5 mW, but the
long-range OP1dB at slow_cold fell from 7.2 to 5.6 dBm, so 48 kohm was kept.
It costs the long range 1.3 dB of OP1dB at tt (8.4 to 7.1 dBm) and leaves it
0.07 dB above its limit at slow_hot.

## Separate CB bases let the differential mode see the strip
With each CB base on its own port and 20 pH (driver) and 30 pH (output
stage) of strip between the bases, mu fell from 1.03 to 0.87 at tt
(sparam_high, schematic, estimated strips). The driver strip set a dip at
54 GHz and the output strip one at 43 GHz, and with both middle strips at
1 pH mu was back at 1.03. A plain capacitor across the bases only made a
tank with the strip (mu 0.33 with 1 pF). A 0.49 pF cap_cmim in series
with 10 ohm of rppd across the bases of each stage brought mu back to
1.03, because the resistor damps that tank.

## Output stage showed negative output resistance at fast_cold
With the first load-line changes |S22| reached 1.013 at 66 GHz at
fast_cold and mu fell to 0.978 (sparam_high, schematic). A larger base
damper resistor moved it only to 1.000. An 8 kohm rppd across the output
collectors gives 1.037 for 0.15 dB of gain and about 4% of the output power,
so it was kept.

## Drawn strips made the bypass capacitive
The first drawn cores gave strips of 2.6 to 11.7 pH instead of the 15 to
30 pH estimates, and mu fell to 0.66 at tt and 0.53 at fast_cold with
|S22| of 1.47 at 60 GHz (sparam_high, schematic stages with the drawn
inductances). With 25 pH ends the 0.34 pF bypass had resonated near
51 GHz and grounded the CB bases in band, while with 4.5 pH it stays
capacitive, and a capacitive CB base makes the collector resistance
negative. A 1.4 pF cb_bypass (cap_cmim 30 x 30 um) resonates the drawn ends
at 60 to 80 GHz and gives mu of 1.040 at tt and 1.050 at fast_cold. Lower
emitter-return inductance (2.2 and 4.3 pH against 8 pH) also raised the
gain by about 5 dB.

## Bias mirror loop had too little phase margin
The loop_gain bench (Tian probe at the cascode collector) gave 8 to 57
degrees of phase margin and 5.3 to 24 dB of gain margin, least in the
short range at fast_cold. The 2 pF at ibias made a dominant pole near
60 kHz, but the loop crossed unity at 0.34 to 0.85 GHz, on the poles of
the 48 kohm reference base resistors. A further 8 pF in series with
50 ohm from ibias to ground adds a zero below crossover and gives at least
60 degrees and 27.5 dB at every corner in both ranges. A plain 14 pF more
reached only 49 degrees at fast_cold.

## rppd vmax warnings come from Newton steps only
ngspice prints "V(i1,c) voltage is greater than specified by vmax" for
some mirror resistors (xrref_b3, xrref_b4, xrdiv_top, xrdiv_bottom) at
slow_hot. The r3_cmc model's vmax defaults to 9.9e9 V and the kit's card
does not set it, so only a diverging Newton iterate can trip it. The
warnings are printed before ngspice starts gmin stepping, next to a NaN
from the self-heating limiter. The converged operating point at slow_hot
has these nodes at 18 uV (ref_b3, ref_b4, switched), 0.93 V (bias2),
1.63 V (cascode_b) and 2.37 V (vcc), all far below it (sparam_high
deck, op only, schematic).

## Second cut: output power margin
The first cut left 0.07 dB over the long-range OP1dB limit and -0.55 dBm
in the short range at slow_hot. The targets were at least 6 dBm and
0 dBm at every corner, with supply power at tt at least 2 mW under both
limits and the driver compressed by at most 0.2 dB at the chain's OP1dB
at slow_hot. The attempts ran a shortened stepped deck (7 levels of 15 ns,
schematic, the estimated 15 to 30 pH strips), so their figures are within
about 0.1 dB of the full bench.

1. Current moved from the driver to the output stage at equal total:
   driver 4 x Nx=1 a half (4.8 mA), output stage 6 x Nx=2 a half (14.4 mA),
   transformers retuned. slow_hot gave 5.67 dBm long and -0.39 dBm short.
   The short range is set by the output stage's own current, because the
   48 kohm feeds hold its average current, and its gain compresses like a
   differential pair.
2. Driver 3 x Nx=1 a half (3.6 mA) and output stage 7 x Nx=2 a half
   (16.8 mA). slow_hot gave 6.27 dBm and -0.49 dBm, and the short-range
   driver compressed by 0.33 dB.
3. As 2, with the output balun secondary cut from 55 to 45 pH, which
   raises the collector load from about 280 to 370 ohm differential at the
   same 1.0 dB transformer loss (a current-limited stage gains power with
   the load). slow_hot gave 6.66 dBm and 0.54 dBm, slow_cold 8.37 dBm
   long, and the short range drew 34.4 mW at tt. The short-range driver
   still compressed by 0.32 dB at slow_hot.
4. As 3 with the driver back at 4 x Nx=1 a half. The short-range driver
   compression fell to 0.04 dB at tt, but the short range drew 36.6 mW at
   tt, over the 35 mW target.

Attempt 3 was kept. The full benches on it (compression_high and
compression_low, every corner, schematic with the estimated strips) gave
6.79 dBm long and 0.55 dBm short at slow_hot, 59.0 mW and 34.2 mW at tt,
and a long-range driver compression of at most 0.07 dB. The short-range
driver compresses by 0.26 dB at slow_hot and 0.38 dB at fast_cold, over
the 0.2 dB target in that range, and stays listed as such. The locked model
row is on the long range, where the target is met.

## Shorter compression holds
At slow_cold each level's output settled within 0.01 dB 2 ns after the
step and the supply current within 0.1% after 5 ns (stepped deck on the
second cut, schematic), so the holds were cut from 25 to 10 ns. On the
extracted core at fast_cold the level just past the 1 dB point still
moved 0.025 dB between 5 and 10 ns and failed the settling rule (two 1 ns
windows 5 ns apart within 0.02 dB), so the holds are 15 ns. The deepest
levels, 6 to 10 dB past the 1 dB point, drifted by 0.02 to 0.04 dB at tt
and fast_cold as the class-AB bias kept rising. Those levels feed no
figure, so the measurement requires settling only up to the first level
past the 1 dB point and flags the deeper ones in its level lines.

## Extraction detuned every transformer
The first run on the extracted stages (sparam_high, tt) peaked at 54 GHz
with S21 of 31.3 dB against 36.9 dB on the schematic, S11 of -5 dB and
3.3 dB of ripple, because the drawn wiring adds 163 fF to the driver and
353 fF to the output stage. The transformers were retuned on the extracted
netlist (input balun 45/260 pH, interstage 210/48 pH, output balun
280/38 pH, primary over secondary), which puts the peak back at 60 GHz
with 34.5 dB and -11.0 dB of S11 at tt and keeps the output balun's
turns ratio, so the collector load stays near 370 ohm.

## Stacked emitter straps rang at 180 GHz
The first layout ran the ep strap on Metal3 under a full-width en strap on
Metal4. Extraction put 65 fF between the output stage's emitters (22 fF in
the driver), and with the 6.6 pH returns it made a differential ring at
172 to 180 GHz with a Q of 25 at fast_cold and 41 after the retune
(kick_high, extracted). Deleting that one capacitor from the extracted
netlist brought the Q back to 8.4. The straps now run side by side, ep
below the emitter row and en above it, at 7.7 fF, and the kick Q is 8.7 at
most at tt and fast_cold in both ranges. The narrower straps raise the
returns to 2.2 pH (driver) and 8.6 pH (output stage).

## Extraction cost the short range its margin
On the extracted, retuned core the short range gave -1.01 dBm at
slow_hot, just under its -1 dBm limit, and the driver compressed by 0.46
dB there (compression_low, extracted). The long range gave 5.85 dBm.

5. The driver went back to 4 x Nx=1 a half (4.8 mA), with the input balun
   retuned, and its CB divider was cut from 0.5 to 0.3 mA to pay for it in
   the short range (its CB bases draw at most 7 uA each and it never swings
   near BVceo). On the extracted core this gives 6.63 dBm and 0.38 dBm at
   slow_hot, a driver compression at slow_hot of 0.13 dB (long) and
   0.24 dB (short), and 61.1 mW and 35.3 mW at tt.

The short-range supply misses its 35 mW target by 0.3 mW, though it
meets the 37 mW limit, and the short-range driver misses the 0.2 dB
target by 0.04 dB. Both stand in signoff/pending with these figures.

## Output CB bases move 44 mV at compression
At the long-range OP1dB the output CB base current falls from its idle value
and reverses at tt and fast_cold, and each base rises by up to 44 mV at
slow_hot and 42 mV at tt through its 2 kohm of divider (compression_high,
extracted, 15 ns holds). The first plan sized the
divider for 20 mV. Halving the shift would take another 0.5 mA in both
ranges, which the short-range supply cannot pay, so it stands in
signoff/pending. At 2.625 V and 85 C (avalanche-hot, extracted) the two
bases return 22 uA, the shift is 57 mV, and the CB peaks reach 2.77 V Vce
and 2.04 V Vcb, so review case R9 stands open for this design.

## Driver block with its load on vcc misread the driver
The first driver block run loaded the driver with the output stage's input
alone, its CB collectors tied to vcc so that it could not compress. Its
small-signal gain from the source to the output stage's bases came out
0.3 dB under the full chain's at tt and 1.0 dB over it at slow_hot (AC at
60 GHz, extracted stages). The CB base network makes the output stage's
input follow its collector load, so the driver's load is now the output
stage in its place, with its balun and the 50 ohm feed, and only the
voltage at the output stage's bases is read from that run. The output
stage then also loads the driver harder as it compresses, and the driver's
gain there falls by about 0.3 dB at the chain's 1 dB point at tt.

## A plain tanh limiter missed the driver by 0.37 dB
With the driver fitted by a tanh with a sharpness exponent alone, the model
gave 8.19 dBm at tt against 8.56 dBm from the transistors (model_agreement,
extracted). The driver's gain under that load starts to fall steeply and
then levels off about 2 dB down, because the output stage's input draws
more current once it saturates and not because the driver clips. The fitted
tanh put 0.38 dB of driver compression at -27 dBm of input where the block
run shows 0.19 dB, and the chain's own slow compression turns that into
0.4 dB of OP1dB. The limiter now passes a fitted linear share of its input
untouched (0.57 to 0.81 in the driver, zero in the output stage), which
follows the block run within 0.01 dB over the fitted levels, and the error
fell to 0.08 dB at tt and at most 0.14 dB at the four corners.

## The model's envelope read low at 0.5 ps steps
With 0.5 ps steps the model chain's OP1dB came out 0.15 dB above what its
own fit predicts, because the low-passed square of the 60 GHz resonator
voltage read 3.5% low (model tests, ngspice 45). Plain ngspice elements
show the same. At 0.1 ps the error is 0.013 dB, and a ten-level model run
still takes about a second, so the model always runs at 0.1 ps.

## spicelib's RawRead accepts broken raw files
measure/rawfile.py now reads raw files through spicelib's RawRead, which
gave the same vectors and values as the earlier hand-written reader on
binary and ASCII, transient and AC files from ngspice 45 and on the
loop_gain and compression outputs. On its own RawRead returned an empty
result for a file cut inside its header, misread the data into the wrong
columns when one variable line was missing, and accepted a short last
ASCII value, a lowered point count, trailing text and NaN. The reader
therefore checks that the first plot ends exactly where its header says and
that every value is finite, and the tests write their cases with ngspice
from tests/cases/rawfile_deck.sp and damage them.

## The model bench set the CI time
The first clean-clone CI with the model took 17.7 minutes, the second
25.0 minutes and 111 CPU minutes, of which the sign-off of
aubade_chirp.toml took 22 minutes. signoff started the four model
agreement runs only after the eight compression runs had freed their cores,
5.5 minutes in, and the slowest of them (fast_cold) then ran 16.6 minutes on
its own. The block runs were cut to the levels that the fits use at some
corner (nine driven levels of the output stage instead of twelve, eight of
the driver instead of ten). Refitted from the earlier runs' data with only
those levels, the model stayed within 0.13 dB of the transistors at every
corner. With the shorter driver ladder its last level at fast_cold, 5.5 dB
past the chain's 1 dB point and 2.2 dB into its own compression, still moved
0.039 dB in the last 5 ns of its hold and stopped the run. That level feeds
no parameter, so the block fits now require settling only of the levels
that lie within the top of the fit window, as the compression measurement
does for the levels past its 1 dB point. The clean-clone CI then took
20.8 minutes and 98 CPU minutes, with the fast_cold model run at
13 minutes.

## Two fault builds raced on a kit file
In the same run the planted layout fault slide_bypass stopped in its build,
because the kit's PCell library writes and then deletes
/tmp/bondpad_code_pre.py when it loads, and the build of the model fault
output_tune ran the layout script at the same moment. The model fault does
not change the layout, so it no longer builds anything, and only the layout
fault runs the layout script.

## The CB base rested on one resonance
With the output stage's CB strips at half their drawn inductance the core
was potentially unstable at fast_cold (mu 0.51 at 59.5 GHz, S22 of +4.8 dB,
sparam_high, extracted stages). With the driver's strips alone at half, mu
stayed 1.049, so the output stage's base network was at fault. At half, the
1.4 pF bypass seen through a 2.4 pH end strip is capacitive and resonates
with half the 11.7 pH strip between the bases in the differential mode. At
twice the strips the base turns inductive and S22 reached -0.1 dB at
63 GHz (mu 0.94), so no single bypass value could cover both ends. Attempts,
each on sparam_high at fast_cold with the strips at half and twice:
- A series resistor in the bypass (1 to 4 ohm, 1.4 to 5.4 pF): mu 0.90 to
  1.05 at half, but 0.70 to 0.85 at twice, because resistance in the base
  also makes the collector conductance negative.
- A damped bypass (1.4 pF, and 4 pF with 2 ohm beside it) with another
  4 kohm across the output collectors: every case held (least mu 1.010),
  but the extra shunt takes about 9% of the output power.
- A capacitor straight across the two bases. With 2 pF the twice case
  still failed (0.935), with 3 and 4 pF every case gave 1.049, and any
  resistor in series with it made the half case worse.

The 4 pF cross capacitor (cap_cmim 52 x 52 um) replaces the 0.49 pF and
10 ohm damper of the output stage. Alone it left two rings in the kick
bench: 31 GHz with Q 22 at half the strips (the cross capacitor with the
strip between the bases) and 71 GHz with Q 20 to 23 (the loop through both
bypasses, their end strips and the cross capacitor). A resistor in series
with each 1.4 pF bypass damps both (2 to 6.7 ohm all gave a kick Q under 9).
With 6.7 ohm in the bypasses of both stages, though, the driver's
collectors turned up to 48 degrees apart in phase over the ten mismatch
samples at tt (imbalance, limit 30). The driver's own bypasses were not the
cause alone: plain bypasses in both stages gave 26.5 degrees, 2 ohm in both
27.3, plain in the driver and 6.7 ohm in the output stage 30.1, and a
resistor in series with the cross capacitor instead gave 52 degrees and
mu 0.72. The driver therefore keeps the plain cb_bypass, the output stage
has its own cb_bypass_damped with about 3.3 ohm (rppd 60 x 0.5 um), and the
interstage center tap is damped by 5 ohm instead of 10. The driver's phase
imbalance is then 29.6 degrees at worst over the ten samples, a thin
margin, and the six strip cases give mu 1.049 and a kick Q of at most 9.4
in both ranges at fast_cold.

The damping resistor first sat above and then beside the bypass plate,
where it shorted to the stage's lower metals (the CB emitter arms and the
base buses run under the bypass plates). It now sits below the plate, past
the stage's lower edge. Its tie reaches the stage's ground only through the
substrate, which LVS counts as open for a resistor, so output_core labels
the bypass ties gnd and its configuration declares gnd joined in the chip's
ground plane.

## Output CB junctions over BVcbo at saturation
Held at -10 dBm available at 60 GHz (saturation bench, second-cut core,
extracted), the output CB Vcb peaked at 3.62 V at tt and 4.44 V at
fast_cold into 50 ohm, and at 4.08 to 4.92 V into 3:1 at fast_cold, against
the 3.8 V minimum BVcbo. The common-mode impedance at the output collectors
was 42 ohm at 120 GHz (a small-signal run at fast_cold), so the class-AB
second harmonic stood on top of the swing. Attempts:
- A center-tap capacitor of about 70 fF (cap_cmim 7 x 7 um) in place of
  0.6 pF and 10 ohm series-resonates the primary's common-mode inductance
  near 120 GHz. Vcb fell to 3.28 V (50 ohm), but 8 x 8 um gave 3.91 V and
  9 x 9 um 4.94 V, and a 155 GHz common-mode ring reached Q 16. With 2.5 ohm
  in series (rppd 80 x 0.5 um) the ring fell to Q 10 and Vcb stayed near 3.1 V.
- Capacitors of 100 to 400 fF from each collector to ground brought the
  common-mode impedance to 2 to 6 ohm at 120 GHz, but detuned the output
  balun (S21 down to 28 dB at tt with the primary at 100 pH). Not kept.
- The CB base at 0.8 of vcc instead of 0.72, with the center tap above:
  3.21 V into 50 ohm and at most 3.67 V into 3:1 at fast_cold. At 0.76 of
  vcc the 90 degree case reached 3.97 V.

The higher base costs voltage headroom at slow_hot. The long-range OP1dB
there fell from 6.64 to 5.94 dBm (0.76 of vcc gave 6.27 dBm, the old
center tap 5.99 dBm, compression_high, extracted), 0.94 dB over its limit
and short of the second cut's 1 dB target, which stands in signoff/pending.

## Input match and flatness
S11 reached -6.9 dB (long) and -5.2 dB (short) at fast_cold, and half the
S21 spread was 1.17 dB at tt. The driver's differential input impedance at
60 GHz runs from 14.7 - j98.6 ohm (long, fast_cold) to 25.6 - j96.6 ohm
(short, slow_hot), so its reactance moves by about 20 ohm against a
resistance near 19 ohm, and a lossless match cannot hold -10 dB in every
case. Attempts (sparam_high and sparam_low at the four corners):
- The input balun alone (lpri 148 pH, lsec 382 pH): S11 -12.0 dB at worst,
  but flatness 1.38 dB (long) at tt. Even a lossless match leaves 1.20 dB
  with the old interstage.
- Tuning capacitors across the driver bases (4 um cap_cmim, lpri 55 pH,
  lsec 142 pH): S11 -7.1 dB at worst. They add susceptance without
  narrowing its spread, and force a smaller secondary with a higher Q.
- A smaller balun that keeps the gain (lpri 54 pH, lsec 246 pH): S11
  -9.0 dB at worst.

The balun is now lpri 175 pH and lsec 405 pH with a 2.5 um input capacitor.
The large secondary's winding loss lowers the Q of the driver's input, at a
cost of 0.4 to 1.3 dB of S21 at 60 GHz, and the interstage (lpri 200 pH,
lsec 44 pH, tuned a little above 60 GHz) offsets the falling gain of the
driver's input. The loss sits ahead of the driver, so the driver works no
harder at the chain's OP1dB.

## Driver compression at the short-range OP1dB
With the new output stage the driver still compressed 0.23 dB at the
short-range OP1dB at slow_hot (compression_low, extracted). The 2 kohm
across its collectors had been chosen to make the bare driver stable, and
its gain loss made the driver work harder. 3 kohm gave 0.193 dB and 4 kohm
0.173 dB (OP1dB 0.39 to 0.66 dBm), with mu 1.049 and a kick Q under 8 at
fast_cold with the strips as drawn and at half. The shunt is now 4 kohm.
At fast_cold in the long range the driver compresses 0.71 dB at the
chain's 1 dB point, which no row bounds.

## The model's saturation at the band edges
The model's band sweep used limiters fitted at 60 GHz. Against transistor
chains at the band edges (band_edges_long, second-cut core, extracted) it
missed by 0.35 dB at 57 GHz and 0.91 dB at 64 GHz at slow_hot, and by
1.60 dB at 57 GHz and 1.38 dB at 64 GHz at fast_cold. The saturation of
each stage may now scale as a power of the drive frequency, with the
exponent fitted from block runs at 57 and 64 GHz. That took the misses to
0.05 and 0.28 dB at slow_hot and 0.43 and 0.02 dB at fast_cold. The output
stage follows roughly f^-2, and the driver's exponent changes sign between
corners and fits a power law poorly (misfit 0.7 to 1.2 dB). The band sweep
now learns the exponents too.

## The transistor chain read OP1dB low
With levels at -3, -1, +1 and +3 dB around the model's 1 dB point the
transistor chain's 1 dB crossing fell mid-span, and linear interpolation
read OP1dB 0.13 to 0.16 dB low at tt and fast_cold (model_agreement,
second-cut core). The chain now steps -2, 0 and +2 dB, which also saves a
level, and agrees with compression_high within 0.01 dB.

## CI time of the third cut
The compression ladders now end 2 to 3 dB past the deepest 1 dB point of
each range (8 and 7 levels, the -50 dBm level held 8 ns), because the
saturation bench holds the deep drive. At fast_cold the short range's first
ladder level, a step of 22 dB, still moved 0.011 dB at 15 ns, so it is held
20 ns. Every figure stayed within 0.0002 dB of the 11-level ladder. The
model agreement's block runs keep only levels that land in the fit window,
and every run starts from its operating point with no idle hold, which cut
its simulated time by 35%.

## The block ladders missed the third cut's output stage
The first clean-clone CI of the third cut failed the model agreement at
fast_cold: the output block's seven geometric steps from 1.5 to 3.5 mA left
only two levels between 0.2 and 1.5 dB of compression. The third cut's
output stage stays under 0.15 dB up to 2.3 mA there and passes 1.5 dB near
3.2 mA, so its compression is sharper than the second cut's. The output
block now steps fourteen levels over the same span and the driver block
eight, from 3 dB below the chain's predicted 1 dB point. make band-edges had
failed the same way (no level in the window at slow_hot) before this change.

## The printed CB base current left out the substrate
The saturation bench printed out_cb_base_ua from the kit's [ib], which is
the VBIC device's own base current. A saturated npn13G2 also feeds its
substrate pnp from the base, so the base network delivers more: on the
extracted core at fast_cold into 3:1 at 90 degrees the network delivers
431 uA for the pair against 126 uA of device current. The device figure is
now out_cb_device_ib_ua, and the bench prints the current that each base
network delivers (out_cbp_delivered_ua, out_cbn_delivered_ua). Before the
transient the bench takes three operating points, as it stands, with 50 uA
drawn from each CB base, and with the supply 50 mV higher, and solves each
base network as a source that follows vcc behind a resistance. The first
version used the 50 uA point alone and read 385.9 uA where the schematic's
divider resistors carried 380.7 uA, because the device's own base current
drops 0.33 uA when its base is pulled down and vcc sags in the hold. With
the third point and the device current at each point the two agree within
0.01 uA (schematic, fast_cold, 3:1 at 90 degrees). ngspice's `write` pads a
one-value vector with zeros, so these constants go into the raw file as
full-length vectors.

## The halves came apart under mismatch
Over 100 mismatch samples at tt (imbalance, seed 7, extracted stages) the
driver's collectors came up to 74 degrees from antiphase, 33 samples over the
30 degree row, with a median of 22.8 degrees, while the nominal imbalance was
2 degrees. Earlier runs had already shown that the output stage's two CB
devices set it. To find which of their area-scaled quantities does, we ran
a copy of the npn13G2 card with a multiplier on each group of parameters and
set one group at a time to 1.1 on one CB device only (all groups together
reproduce an area of 1.1 exactly):

| Scaled by 1.1 | Driver collectors | Output collectors |
|---|---|---|
| cjc, cbco | -0.57 dB, -12.2 degrees | -2.7 degrees |
| cjep | -0.58 dB, -10.4 degrees | -2.8 degrees |
| cjcp | -0.15 dB, -2 degrees | under 0.1 degree |
| cje, cbeo, every current, rth, cth | under 0.05 dB and 0.5 degrees | under 0.1 degree |
| base and emitter resistance | up to 0.21 dB and 2.2 degrees | under 0.1 degree |

So it is the CB device's base-collector capacitance, which sits on the
collector tank. With both CB bases held by 1 nF the same draw still gave
-19.2 degrees, so the base network plays no part. One half's tank detunes,
which puts common mode on the output collectors. The output balun's center
tap passed it through its 20 pH feed onto vcc, which has only the 0.5 nH
package behind it, and from there through the interstage feed into the
interstage center tap: per volt of drive, the output center tap went from
0.10 to 1.06 V and the driver's common mode from 0.065 to 0.68 V against
3.7 V differential. The common-mode impedance at the output collectors
peaked at 79 ohm near 65 GHz, a resonance of the collector capacitance with
the path through vcc to the interstage center tap. Attempts, each judged by
100 samples (seed 7) and by the saturated CB Vcb at fast_cold (50 ohm, and
3:1 at 90 degrees at 57 GHz, the worst case, -10 dBm available):
- Five Nx=2 CB units a half, to average the draw. They added about 7 fF on
  each collector, moved the common-mode peak to 60 GHz, cost 2 dB of S21,
  and left 34 samples over 2 dB of driver amplitude imbalance.
- A series trap of 100 pH, 70 fF and 10 ohm from the output center tap to
  ground, resonant at 60 GHz: every sample within its rows (driver 21.6
  degrees at worst), but it detuned the 120 GHz common-mode short and the
  saturated Vcb rose from 3.85 to 4.23 V.
- About 30 ohm in the interstage feed with a damped 0.6 pF decoupling on vcc:
  driver within 11.9 degrees and 0.42 dB, but the Vcb rose to 4.22 V,
  because the path through vcc had been part of the second harmonic's
  return.
- The center tap fed through a 300 pH line (this design), with its own
  series-resonant 50 fF and 2.5 ohm to ground. The common-mode impedance in
  the band is now 23 to 29 ohm and capacitive (no resonance between 30 and
  114 GHz), and 10 ohm at 114 GHz against 16 ohm before. With the switched
  CB leg (simulated then as a schematic cell beside the extracted stage, at
  0.8 of vcc): driver within 1.14 dB and 2.7 degrees, output within 0.87 dB
  and 2.2 degrees over the 100 samples of seed 7, and the saturated Vcb
  3.17 V (57 GHz, 3:1) and 3.00 V (50 ohm). On seed 11 the worst sample
  reached 1.60 dB (driver) and 1.41 dB (output), and the phases stayed under
  6.2 degrees.

On the finished design (drawn leg, 0.78 of vcc) make imbalance-100 runs a
third seed that neither CI nor the design work used: every one of the 100
samples holds its rows, the driver within 1.10 dB and 4.0 degrees (median
0.35 dB and 1.1 degrees) and the output stage within 1.05 dB and 2.7
degrees (doc/records/imbalance_100.md). The amplitude imbalance is now the
larger figure, because with a low common-mode impedance each half's tank
sets its own swing.

The bare line resonated with the center-tap capacitance near 27 GHz (208 ohm
of common-mode impedance). At fast_cold into 50 ohm at the rated drive the
collectors then carried a 20.6 GHz common-mode and a 39.4 GHz differential
tone, a parametric oscillation pumped by the drive, and the CB Vcb reached
5.58 V. About 100 ohm across the line takes the peak to 71 ohm and the
oscillation is gone. A resistor straight across the line, though, made the
operating point of 2 in 100 mismatch samples fail (timestep too small in a
driver HBT, seed 11), so the damper sits behind 1 pF.

The cross capacitor was also redrawn as two 2 pF halves in anti-parallel,
mirrored about the stage's axis, so each CB base carries one bottom plate:
the extracted capacitance to ground is 32.9 and 33.0 fF on cbp and cbn,
against 22.9 and 44.1 fF with one plate. With the old center-tap feed this
alone moved the worst of CI's ten samples from 29.6 to 40.4 degrees, which
showed how close to the edge the balance sat.

## The CB bases sagged under the saturated CB devices
At the rated drive the saturated output CB devices draw several hundred uA
from their bases (most of it into the substrate), and the 1.44 kohm a base of
the divider let the bases fall 89 to 186 mV into 50 ohm over the corners and
up to 352 mV into 3:1 at fast_cold, which adds to the collector-base peak
(3.86 V at 57 GHz into 3:1 at 90 degrees). An npn follower cannot hold the
base at 0.8 of vcc. Each output CB base now has a second divider leg,
switched in for the long range by an sg13_hv PMOS at vcc and an sg13_hv NMOS
at ground. Each leg is about 0.59 over 2.1 kohm with the switches (0.46 kohm
Thevenin), so a base sees 0.35 kohm in the long range. The legs draw 1.73 mA
(4.3 mW at tt), which the long range has room for, and are open in the short
range, which is 1.5 mW from its limit. A level shifter in the mirror makes
the gate levels from the range pin: an sg13_hv NMOS with its gate on range
against a 100 kohm pull-up from vcc, and two hv inverters from vcc. The
pull-up draws 25 uA in the short range only. The extracted core with the
leg falls 45 to 80 mV at fast_cold instead of 156 to 348 mV.

Two things failed on the way:
- Taking leg_ng straight from the pull-up node turned the NMOS switches on
  over about 13 ns while the PMOS switched at once. The leg then conducted
  at one end only and pulled the CB bases 0.24 to 0.5 V at each range
  toggle. Slowing the PMOS made it worse (0.56 V for 44 ns). Both gate nets
  now come from hv inverters, one inverter apart, and the bases move 140 to
  236 mV for under 8 ns.
- On the schematic, lowering the base ratio with the stiff base lost output
  power (long-range OP1dB at slow_hot 6.35, 6.17 and 6.00 dBm at 0.8, 0.76
  and 0.72 of vcc), but the schematic has lost its wire estimates. On the
  extracted core the same step went the other way, and the leg and the
  center-tap line together had cost 0.18 dB at 0.8 (5.73 dBm against 5.91
  before them): compression_high at slow_hot gave 5.73, 5.96 and 6.18 dBm
  at 0.8, 0.78 and 0.76, while the worst 3:1 case (64 GHz, 90 degrees,
  fast_cold) rose from 3.42 to 3.54 and 3.69 V. Both dividers now sit at
  0.78 of vcc, which keeps 0.26 V to the minimum BVcbo there, the CE
  collector-base junction 25 mV reverse-biased at slow_cold, and the base
  level of the two ranges within a few mV.

The legs are drawn outside each divider and meet the base only at their rppd
ends, so each base gains under 1 fF. Their switches sit above the vcc bus,
so the runners to the DC nodes carry the routing length, and the
thick-oxide marker is extended over the contacted gate straps so that no
marker edge crosses a device.

## Plan of the power-down mode
Every path from vcc to ground must open when the IP is off:

| Path | Current at tt, long range |
|---|---|
| output CB dividers (Xdiv, not switched today) | 0.56 mA |
| output CB legs (open in the short range only) | 1.73 mA |
| driver CB dividers (Xrcb) | 0.30 mA |
| mirror cascode divider (XRdiv_top) | 30 uA |
| beta helper collector (XRhelper_c) and its pull-down | 60 to 120 uA |
| range level shifter pull-up (XRleg_pu, short range only) | 25 uA |
| stage currents through the interstage and output balun feeds | 21.6 mA |

The legs open with leg_pg high and leg_ng low, which today only the short
range gives, so power-down needs its own drive of both nets. A power-down
that forced the legs open through the shifter's input device would draw the
pull-up's 25 uA, so the pull-up must be switched too. Every such switch
touches vcc or a CB base and is an sg13_hv device.

## make typical judged every row at tt
`signoff sim --corner tt` runs every chosen row at tt in place of its own
corners, so the driver-compression rows, bound at slow_hot, read 0.35 dB at
tt against 0.2 dB and make typical stopped with an error after its fifth
bench, one bench at a time on one core. make typical now runs every
transistor bench in one signoff sim call on JOBS cores (the machine's by
default), and sweeps/typical.py sorts signoff's own status of each row by
the row's corners: a row bound elsewhere and a stretch row are printed and
gate nothing; a row that applies at tt and misses, a row with no value and a
failed run fail the job.

## The records counted rows by a word
sweeps/record.py counted a row line as missed unless it held " met ", which
a row met on an extracted netlist ("met:") lacks, and the records did not
name the commit they ran on. It now reads the status between the row's name
and the colon, writes "Result: passed" or "failed" beside the exit status,
and names the commit, with a note where the tree held changes outside
doc/records.

## The driver's block runs missed its window
At 64 GHz at slow_hot the long-range driver compressed at most 0.16 dB at
4 dB over the chain's 1 dB point, and in the short range at slow_cold at
60 GHz at most 0.21 dB, so its block runs, stepped from 3 dB under to 4 dB
over that point, put no level (band-edges) or one (low-range-fit) into the
0.2 to 1.5 dB fit window and both records stopped. The driver's own window
lies far above the chain's 1 dB point wherever the output stage compresses
first. Fix: at a band edge the driver's ladder also spans the window that its
60 GHz fit, moved to the edge, predicts (1 dB either side, steps of at most
1.5 dB, or that window alone where both spans together pass 16 dB), and
wherever fewer than three levels land in the window a second run steps on
from the top level in 1.5 dB steps and the two runs are fitted together.
The short-range fit then held at slow_cold too (0.52 dB, make
low-range-fit); the long-range 60 GHz runs of CI never need the second run.

## One power law for the driver's saturation across the band
With its block runs reaching the fit window at both edges, make band-edges
(commit b9c5fad) compared model and transistors: within 0.07 dB at both
edges at fast_cold and 0.11 dB at 64 GHz at slow_hot, but 1.08 dB low at
57 GHz at slow_hot (5.41 against 6.49 dBm). The driver's saturation fitted
at 57 and 64 GHz follows no single power law of frequency there (exponent
8.9, 1.08 dB rms misfit; at fast_cold -3.9 with 1.07 dB), while the output
stage's does (0.06 dB). Held constant over the band, the driver's
saturation gives 6.11 dBm at 57 GHz, 0.38 dB off. Not fixed in this round:
the next attempt gives the driver a saturation that follows each band edge
on its own (signoff/pending).

## A saturation law with a curvature (band edges, second attempt)
The driver's saturation at slow_hot falls below 60 GHz and rises above it
(fitted 0.074 V at 57, 0.102 V at 60 and 0.203 V at 64 GHz from the block
runs of the band-edges record of b9c5fad), which no power law through
60 GHz passes. The law's logarithm now has a curvature term beside the
exponent, ln(sat / sat60) = k x + c x^2 with x the log of the frequency
ratio, fitted exactly through both band edges (driver at slow_hot k = 8.3,
c = 39; at fast_cold -4.7 and 38). Replayed on that record's transistor
runs, with only the model chains run again, the model then sits 0.52 dB
under the transistors at 57 GHz at slow_hot and within 0.33 dB elsewhere
(from 1.08 and 0.11 dB; at fast_cold the exact edge fits cost 0.26 dB over
the power law's 0.07 dB). A saturation fitted exactly at 57 GHz still
leaves 0.5 dB: the driver's sharpness and linear share are kept from the
60 GHz fit, and its 57 GHz compression curve fits them with 0.17 dB rms.
Two build faults on the way: with the curvature blended by range in a
variable of its own, the compiled model's output 5 ps into a driven case
of the model tests was 13 % above the unchanged model's, and that case
did not converge (the same source
blended as one law, as now, gives the expected gain; an unused variable
of that blend was enough to change the result); and with a curvature, the
law overflowed while a drive starts, when the frequency estimate is a
ratio of two envelopes near their floors, so the law's detune is now
limited smoothly to 0.4 (under 1 % from 57 to 64 GHz, and the fit uses the
same limit).

## Block runs past the rated input
With the law in place, make band-sweep (commit c1121e6) stopped in the
short range at tt: the driver's block run at 64 GHz stepped its ladder up to
-7.45 dBm available, because the driver's 60 GHz fit, moved to 64 GHz,
puts its fit window there, and the transient stopped (timestep too small,
in an output CB device) on the step from -8.9 dBm. Up to -8.9 dBm the
driver compressed at most 0.13 dB, after up to 0.2 dB of expansion. At
slow_hot the long-range ladders went to -6.5 dBm (57 GHz) and -4.1 dBm
(64 GHz). No driver block run now steps past the rated input of -10 dBm,
at 60 GHz too. Where the driver does not reach its fit window by then, its
saturation at that band edge is the least that the run allows: the one at
which its 60 GHz form compresses at the top level by what the run measured
there, or by 0.2 dB where it measured less, so the model's driver
compresses at least as much as the transistors there. The band-sweep and
band-edges runs of c1121e6 were stopped and not recorded. make band-edges
of 0754be6, with the law and the limit, passes: the model is 0.82 dB low
at 57 GHz at slow_hot (5.75 against 6.57 dBm) and within 0.35 dB at the
other three points; the driver's 64 GHz saturation at slow_hot is the
bound (0.38 dB at the rated input), and its 57 GHz fit, now from levels up
to -10 dBm, came out 0.070 V against 0.074 V from levels up to -6.5 dBm,
which is most of the step from the replay's 0.52 dB. make band-sweep of
0754be6 then ran at every corner in both ranges and passes (least model
OP1dB 5.56 dBm long and -0.57 dBm short, both at 64 GHz at slow_hot); the
driver's saturation at one band edge is the bound in three of the eight
runs (long range at slow_hot and slow_cold, short range at tt).

## The 3:1 CB base fall was held at the wrong corner
The 3:1 rows were all bound at fast_cold, where the largest swing and the
highest supply give the largest collector-base peak. The base fall follows
the saturated devices' base current instead, and make typical printed
100.6 mV at tt at 57 GHz and 90 degrees against 85.8 mV at fast_cold; runs at
the other corners gave 76.4 (slow_hot) and 73.6 mV (slow_cold). The fall is
now also held at every corner at 90 degrees, its worst phase at every corner
and frequency run, and the miss at tt stands in signoff/pending.

## No-drive supply over mismatch
Over 100 mismatch samples at tt (make mismatch-100, extracted stages) one
sample draws 71.0 mW at no drive in the long range against the 70 mW limit
(sample 91, driver 1.17 and output stage 1.11 of target), and on the
schematic netlist, where every CE instance keeps its own draw, one of CI's
ten samples draws 71.6 mW (sample 3, 1.12 and 1.14; make
mismatch-schematic). CI's ten samples on the extracted stages reach 68.7 mW.
In both the driver and the output stage move together (over the schematic
ten their ratios to target differ by at most 0.07, while they span 0.90
to 1.14), so the spread comes from
the mirror's reference, two Nx = 1 units in the long range, and not from the
stage devices. No change was made in this version; the reference units are
drawn with the mirror in the power-down work, where more units in parallel
at the same density would average their draw (signoff/pending).

## The short range at the rated drive
At -10 dBm available the class-AB stages pump their own current up, so the
range pin no longer sets the output power: at tt the short range delivers
10.46 dBm on 64.2 mW against 10.81 dBm on 94.6 mW in the long range
(saturation and saturation_low, extracted, a run of commit 03bac05). A
radar that runs its chirp saturated therefore saves power in the short
range but hardly any output power. No change was made in this version
(signoff/pending).

## CI at the cost of its physics
A clean clone of 4637377 ran `.ci/run` in 28.4 minutes and 127.9 CPU
minutes on this 8-core machine, pinned to five cores (`taskset -c 3-7`, an
empty HOME, ../shared beside it), with ngspice behind a wrapper that
appended `rusage all` to each analysis of each deck and timed each process.
ngspice took 121.8 of those minutes, spent as below (analysis CPU seconds
summed over each bench's runs). The 285 CPU minutes quoted for the same
commit were measured on another machine.

| Bench | Runs | Simulated ns a run | CPU s before | CPU s after |
|---|---|---|---|---|
| model_agreement | 4 | 360 before (output block 187, driver block 103, chain 52, model chain 18), 252 after (112, 70, 52, 18) | 2899 | 2053 |
| saturation_vswr | 21 | 17 | 1307 | 1243 |
| compression_high | 4 | 128 before, 59.5 or 74.5 after | 1242 | 712 |
| compression_low | 4 | 118 before, 59.5 or 74.5 after | 1025 | 585 |
| saturation, saturation_low | 8 | 17 | 464 | 434 |
| kick_high, kick_low | 8 | 12.75 at 0.25 ps | 303 | 260 |
| the rest | 90 | | 68 | 62 |
| all | | | 7309 | 5349 |

The after column comes from the clean-clone CI run of commit b89f29d on two
cores (`taskset -c 0,1`), whose ngspice took 89 CPU minutes of its 94.9;
make ci-cost wrote both columns per corner, with timepoints and Newton
iterations, into doc/records/ci_cost.md. Runs that did not change cost 5% to
15% less there than in the run before, which shared five cores. The rows of
both runs agree within 0.0031 dB (the model agreement) and are otherwise
equal to the fourth digit; no row is outside its tolerance.

What changed:
- Compression starts from the operating point with one 1.5 ns idle window
  (the measurement now takes an idle span of one averaging window). The
  control block runs a 60 GHz AC analysis first, predicts the input 1 dB
  point from the gain (long range -24.5 dBm at 33.3 dB, falling 0.67 dB a
  dB of gain, the four corners within 0.34 dB; short range -22.8 dBm at
  27.5 dB, 0.37 dB a dB, within 0.94 dB), and steps the even-dBm grid from
  1.5 dB under that point to 1.5 dB over it. The levels are those of the old
  ladder, so every figure read at them is the same: OP1dB moved at most
  0.0007 dB (short range, fast_cold) and every other row less. A ladder
  that misses the 1 dB point fails the post as before.
- The output block holds its levels 7 ns instead of 12; they moved at most
  0.002 dB over the last 5 ns of the longer hold, and 0.006 dB at 7 ns
  (slow_hot, first level), against the 0.02 dB check. The driver block
  holds 9 ns and starts 2 dB under the chain's 1 dB point instead of 3
  (the dropped level compressed the driver at most 0.10 dB at the four
  corners, under the fit window); where its lowest level lies in the
  window it runs the levels under it as a second run. The model's OP1dB
  error moved by at most 0.0031 dB at the four corners.
- First attempt, not kept: the compression run stopped by `stop when` at
  the end of each level and resumed only while the gain read in the
  control block was short of 1.1 dB of compression, which would hold three
  levels at most corners. After `resume` in runs of 60 ns or more, ngspice
  45 wrote two or three of the 32 saved vectors under garbled names
  (freed memory), though `delete` removed only the stop points by number and
  a 10 ns run of the same deck wrote every name. The ladder's end is
  therefore predicted too.
- Second attempt, not kept: the saturation runs at 1 ps steps. At fast_cold
  into 3:1 the output CB base fall changed by up to 17.4 mV (85.8 against
  68.5 mV at 57 GHz, 90 degrees) and the CB Vcb peak by up to 24 mV, while
  each run saved only 3% to 16% of its time, since the step is set by the
  truncation error there (3600 rejected timepoints at 0.5 ps). They stay
  at 0.5 ps.
- Kept as they were: the saturation hold (three self-heating time constants,
  read at its end), the kick runs at 0.25 ps (the ring Q), the chain's
  15 ns holds (a level near the 1 dB point at fast_cold still moved 0.023 dB
  between 7 and 12 ns) and the sample counts.

## Recorded runs
The long runs are make targets, and their output is kept in doc/records
(every one on the extracted stages unless it says otherwise). Each record
names the commit it ran on and whether it passed; the circuits, layout and
benches are the same at every commit named below, except that commit 7003d57
changed the compression benches' ladders and the model bench's block runs
(CI at the cost of its physics). avalanche-hot, worst-seed, low-range-fit,
strip-sweep and band-edges ran again on 00abd16, whose circuits and benches
are those of b89f29d; band-sweep ran only before 7003d57.
- mismatch-100 (dc2101a, failed): the no-drive supply power over 100 samples
  at tt reaches 71.0 mW in the long range (one sample over 70 mW) and
  36.2 mW in the short range.
- mismatch-schematic (dc2101a, failed): on the schematic netlist one of the
  ten samples draws 71.6 mW in the long range; the imbalance stays within
  0.12 dB and 3.5 degrees at the driver and 0.69 dB and 2.4 degrees at the
  output stage. The schematic's S11 (-6.1 dB) and flatness miss because the
  stages are tuned on their extraction.
- crossed-corners (dc2101a, passed): every binding row holds at the four
  crossed corners; only the flatness stretch rows miss.
- avalanche-hot (00abd16, failed): at 2.625 V and 85 C the long-range OP1dB
  is 7.28 dBm on 69.1 mW, the output CB bases move 6.2 mV and their Vcb
  peaks at 1.70 V; the record fails only on the driver-compression row,
  which is bound at slow_hot (0.31 dB here). Every figure equals that of
  dc2101a, whose bench stepped the old fixed ladder.
- worst-seed (00abd16, failed): at slow_hot over mismatch samples 1 to 3
  (long) and 1 to 10 (short) OP1dB holds (at least 6.05 and 0.05 dBm, the
  same figures as on dc2101a), but the driver compresses up to 0.20 and
  0.24 dB, and samples 2 (long), 2 and 7 (short) found no operating point
  (signoff/pending). Short-range sample 2 converged on dc2101a: the
  compression decks' AC run added a 0 V source in series with the drive,
  and with that node the operating point of this draw no longer converges.
  In a diagnosis copy that injects the AC drive as a 20 mA Norton source at
  rfin instead (no new node), the sample converged (OP1dB 0.40 dBm, driver
  0.197 dB) and the nominal and sample 1 figures did not move. The change
  waits for the next whole CI run.
- saturation-phases (f56ccb6, passed): 24 cases into 3:1 at fast_cold, Vcb
  at most 3.54 V, base fall at most 85.8 mV, spurs at most -43.4 dBc,
  settling within 2.0 mV.
- imbalance-100 (b9c5fad, passed): 100 samples on seed 23, driver within
  1.10 dB and 4.0 degrees, output stage within 1.05 dB and 2.7 degrees.
- low-range-fit (00abd16, passed): the short-range model within 0.03 dB of
  the transistors at tt, slow_hot and fast_cold and 0.52 dB at slow_cold.
- strip-sweep (00abd16, with docs and signoff/pending uncommitted): mu
  1.049 and kick Q at most 8.9 in all six cases; with the emitter returns at
  twice their value, alone or with the strips, the driver compresses 0.39
  and 0.45 dB at slow_hot against the 0.2 dB row (signoff/pending), while
  OP1dB holds (5.81 and -0.05 dBm). The compression figures equal those of
  0754be6 within 0.0001 dB, so the AC-placed ladders bracket the 1 dB point
  with the inductances at half and at twice their drawn values too.
- band-edges (00abd16, passed): the model within 0.36 dB of the transistors
  at both edges at fast_cold and 0.68 dB at slow_hot, the largest miss at
  57 GHz (5.94 against 6.62 dBm, the model low); on 0754be6 it was 0.82 dB
  there (5.75 against 6.57 dBm). At 57 GHz at slow_hot the driver's block
  run at the band edge found its lowest level in the fit window and stepped
  down (design notes, CI at the cost of its physics), which moved the
  model's driver and with it the transistor chain's ladder; the transistor
  OP1dB moved 0.05 dB with it. The other three points moved at most
  0.004 dB (doc/records/band_edges.csv).
- band-sweep (0754be6, passed): the model's least OP1dB from 57 to 64 GHz
  is 5.56 dBm long and -0.57 dBm short, both at 64 GHz at slow_hot; not
  rerun after 7003d57 (about eight CPU hours).
