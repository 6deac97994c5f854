Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
requirements with hand arithmetic from the kit's npn13G2 card, corner files
and process figures. Nothing was simulated in that review. A second reading of
the plan and the specification added cases S1 to S4 later, also without
simulation. Each finding below is either fixed in the design or waits for a
part that is not built yet, and every one names the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - critical
     - mu at fast_cold passes only because no inductance sits between the CB
       bases and their bypass capacitors. With 15 to 30 pH of strip, the real
       part of the impedance at a CB emitter turns negative between 100 and
       200 GHz.
     - cb_bypass is a leaf cell of its own. The strip inductance (15 pH for
       the driver, 25 pH for the output stage, to each end) and one emitter
       return per half (8 pH) sit in the top level, where extraction keeps them.
     - Rows mu_high and mu_low at every corner (sparam benches), the kick
       rows, and the strip-sweep make target (doc/records). At twice the
       drawn inductance mu and the kick pass at fast_cold, at half they fail
       (mu 0.30), which stands in the pending list.
   * - R2
     - major
     - A 10 um switch in the emitter leg of the switched reference adds 90 to
       130 ohm, so the short range draws 39 to 41 mW against 37 mW, and a 0.55
       ratio cannot be built from whole units.
     - The switches sit in the bases of the switched units and carry only base
       current. Four equal Nx = 1 units halve the density exactly.
     - supply_power_low (compression_low at tt), supply_power_low_mismatch
       (idle_low), and the project row short_to_long_ratio (range_settle) at
       every corner. idle_low also prints the ratio of each stage.
   * - R3
     - major
     - The base-current drop in a 250 ohm feed moves the stage current by -7%
       at slow_cold and +9 to 17% at fast_cold.
     - Each reference base has 48 kohm of rppd, and each stage feed is 48 kohm
       divided by its CE emitter count, so the drops cancel at any beta.
     - idle_high and idle_low print each stage current against its target at
       every corner. Rows op1db_60g_high and op1db_60g_low at the slow corners.
   * - R4
     - major
     - A reference at two Vbe of Vce heats 9.3 K against 6 to 7 K in the stage
       devices, so the stages run 7 to 12% low at slow_cold.
     - The reference is cascoded to about 0.9 V, the CE collector voltage, at
       the stage devices' density.
     - The same stage-current figures at every corner.
   * - R5
     - critical
     - Only the output stage was budgeted. A driver at 2.5 mA a half into
       250 ohm saturates near -1 dBm and pulls OP1dB to 4.1 to 4.4 dBm.
     - The driver has 3.6 mA a half and its own load line through the
       interstage transformer.
     - compression_high and compression_low print the driver's collector swing
       and the output stage's input swing at OP1dB, read at slow_hot.
   * - R6
     - major
     - fT falls from about 224 to 173 GHz at slow_hot, costing 4.5 to 6 dB, so
       17.5 dB at tt gives 11.5 to 13 dB there.
     - At least 19.5 dB of S21 at tt, with mu at fast_cold checked again.
     - Row s21_60g_high at slow_hot, and the function row.
   * - R7
     - major
     - The kit draws a 10% area error per npn13G2 instance. A one-instance
       reference gives about 11% current spread, and one seed in ten fails.
     - Two long-range reference instances, at least three instances in each
       stage half, common centroid in the layout.
     - Rows supply_power_high_mismatch, supply_power_low_mismatch and
       s21_60g_high_mismatch (10 seeds), and the 100-sample make target
       mismatch-100 (doc/records).
   * - R8
     - major
     - A level of the stepped transient can be accepted before it settles. Two
       windows 1 ns apart pass a 0.05 dB test while a 20 ns drift hides up to
       1 dB.
     - Bias-line time constants under 3 ns, 25 ns holds, and two 1 ns windows
       5 ns apart that must agree within 0.02 dB, or the run fails.
     - The settling-limiter tests of the compression measurement (settled
       OP1dB within 0.1 dB, failure with a short hold), and the CI wall time.
   * - R9
     - minor
     - At 2.625 V and 85 C the reversed CB base current moves the base 45 to
       53 mV through a 1.6 kohm divider.
     - Each CB divider carries 0.5 mA at about 0.8 kohm.
     - The make target avalanche-hot, a compression run at 2.625 V and 85 C
       printing peak Vce, Vcb and the CB base shift (doc/records).
   * - R10
     - minor
     - An untuned 50 ohm port leaves a third of the winding as leakage, 1.6 to
       1.75 dB of loss.
     - Both ports of every transformer are tuned, the 50 ohm ports with a
       shunt cap_cmim.
     - The coupled_pair tests: whole-winding Q, k and impedance at 60 GHz, and
       the tuned loss against the closed-form floor of 1.03 dB.
   * - R11
     - major
     - Supply power judged at no drive lets a class-AB stage pass with more
       power at compression than the limit.
     - The supply rows read the largest DC power from no drive up to OP1dB in
       the compression benches. The idle benches serve the mismatch rows.
     - Rows supply_power_high and supply_power_low, and the measurement test
       for rising and falling supply power.
   * - S1
     - major
     - In the short range at slow_cold the pin gives 1.08 V, and an NMOS series
       switch gets about 0.15 V of Vgs while it must pass one Vbe, so both
       stages stay near full bias and no row shows it.
     - The series switch is a PMOS with its source and well on the bias line,
       whose gate is pulled low by an NMOS on range.
     - The project row short_to_long_ratio (0.45 to 0.55) on range_settle at
       every corner.
   * - S2
     - major
     - Q = 12 set on each half-winding gives whole windings a Q of 12(1 + h),
       so the balun loses 0.5 dB instead of 1.0 dB and a weak driver passes.
     - coupled_pair takes Q and k for whole windings and derives the
       half-winding values, with the coupling h between halves stated.
     - The coupled_pair tests at h = 0, 0.3 and 0.6 check Q, k and the loss
       floor at the winding terminals.
   * - S3
     - major
     - A model fitted to the same chain run that it is compared with agrees
       almost by construction.
     - Each stage is fitted from its own block run at the same corner. The
       output stage is driven through the interstage transformer by a
       current with the driver's 2 kohm shunt and loaded by its balun and
       the 50 ohm feed. The driver is driven from 50 ohm and loaded by the
       output stage in its place, because the output stage's input follows
       its collector load. The model chain is compared with a separate
       full-chain run stepped around the model's 1 dB point.
     - model_op1db_agreement at every corner (0.005 to 0.14 dB), the fit's
       known-answer tests, and the planted fault output_tune, which the
       fitted output-stage centre (output_band) catches.
   * - S4
     - major
     - The stages and their cb_bypass cells are separate leaves, so no DRC or
       LVS covers the joint. A bypass placed 1 um short passes every check.
     - Each stage is to be drawn with its strips and bypass capacitors in a
       parent cell, checked by DRC and LVS against a netlist with the strip
       inductors shorted, while the leaf extractions serve simulation.
     - signoff/driver_core.toml and output_core.toml: DRC and LVS of each
       stage with its drawn strip and bypass cells, and a DC row.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists, benches and CI
run and the compression and S-parameter results at every corner, and the
revised plan was then checked once more by hand arithmetic. Cases F come
from the first reading and P from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - critical
     - S12 is about -88 dB in the symmetric schematic, so mu reads only the
       output balun. It cannot see the common mode, the supply shared through
       the package, or the differential base inductance, since both CB bases
       of a stage were one node.
     - Each CB base has its own port, with the strip between the bases and
       to each bypass in the top level. That split at once took mu to 0.87,
       fixed by a damped capacitor across the bases. The drawn strips later
       made the bypass capacitive (mu 0.66), fixed by a 1.4 pF cb_bypass.
     - Rows kick_ring_q_high and kick_ring_q_low (at most 20, every corner),
       mu_high and mu_low, and the strip-sweep make target.
   * - F2
     - critical
     - The long-range OP1dB at slow_hot was 0.07 dB over its limit and the
       short range -0.55 dBm, before extraction.
     - Current moved from the driver into the output stage, and the output
       balun's load raised to about 370 ohm. Five recorded attempts.
     - Rows op1db_60g_high and op1db_60g_low at every corner. The driver's
       own compression at OP1dB is printed by both compression benches.
   * - F3
     - major
     - The bias mirror is a feedback loop whose stability was seen only in
       transients.
     - A loop_gain bench with a Tian probe at the cascode collector's joint
       to ibias. It showed 8 to 57 degrees, so a series 8 pF and 50 ohm was
       added at ibias.
     - Rows mirror_loop_stability (at least 45 degrees) and
       mirror_loop_gain_margin (at least 10 dB), every corner, both ranges.
   * - F4
     - major
     - Ten seeds spread the stage currents from 0.90 to 1.10 of target, and
       a current-limited output stage at 0.92 loses about 0.7 dB.
     - The second cut keeps the two reference instances. On the worst
       no-drive samples the OP1dB at slow_hot is 6.26 dBm (long) and
       -0.41 dBm (short), so the short range keeps 0.59 dB over its limit,
       less than the 1 dB target, which stands in the pending list.
     - The worst-seed make target: compression at slow_hot on the samples
       up to the one with the lowest no-drive stage currents of the ten
       (sample 4 in the long range, 8 in the short range).
   * - F5
     - minor
     - rppd vmax warnings in some runs, unexplained.
     - Only diverging Newton steps trip them. The model's vmax is 9.9e9 V,
       and the converged nodes are at most 2.37 V.
     - A note in the design notes with the operating-point voltages.
   * - F6
     - minor
     - The strip and emitter-return inductances were estimates.
     - The layout script computes them from the drawn geometry into the
       generated include circuits/interconnect.spice.
     - The rebuilt comparison of that include.
   * - P1
     - major
     - A kick read as the decay left at 2 ns judges f/Q, not stability.
     - The ring fit high-passes the response at 5 GHz and fits frequency and
       Q by matrix pencil over 500 ps. Trapezoidal steps of 0.25 ps.
     - The ring-fit tests (Q 10 passes, Q 65 fails, an RC tail passes,
       unequal rings in both orders, truncated data fails) and the kick rows.
   * - P2
     - major
     - The model agreement would take CI to 330 to 440 CPU minutes.
     - Holds cut from 25 to 15 ns on the measured settling. The third cut
       steps the compression benches only to 2 to 3 dB past the 1 dB point
       (8 and 7 levels, see L6). The agreement
       bench holds its levels 12 ns, fits from long-range block runs only,
       and steps its transistor chain run at four levels around the model's
       1 dB point, 8 to 11 CPU minutes a corner. The model fault is aimed at
       the output stage's small-signal block run, seconds a corner. The
       short-range fit and the band sweep are recorded make targets.
     - The CI wall time and CPU minutes in the README.
   * - P3
     - major
     - A 400 ohm load line clips at slow_cold.
     - The load is about 370 ohm differential, and the output stage carries
       16.8 mA, so slow_cold is not the least OP1dB.
     - compression_high at slow_cold and slow_hot.
   * - P4
     - major
     - A driver near its own 1 dB point costs the chain 2.5 dB and the model
       up to 2 dB.
     - On the extracted core the driver compresses by 0.13 dB at the
       long-range OP1dB at slow_hot. In the short range it reaches 0.24 dB
       there, over the 0.2 dB target, recorded with its attempts and listed
       in signoff/pending.
     - driver_compression_db, printed by compression_high and
       compression_low. The fit is tested with a tanh driver into a hard
       clipper, and its limiter carries a sharpness exponent and a linear
       share, fitted between 0.2 and 1.5 dB of compression.
   * - P5
     - major
     - With the strip shorted for LVS, a bypass that slides along its strip
       still matches while its inductance doubles.
     - The layout script computes each strip from its drawn geometry, and
       the include is compared with a fresh build.
     - The rebuilt comparison and the planted layout fault slide_bypass.

Review of the second cut
------------------------

The landed second cut was reviewed by reading its netlists, benches, layout
pictures and CI run, and by runs that CI does not make (the strips and
emitter returns scaled alone, a 3:1 load, off-grid corners). Cases L come
from that review and H from a reading of the plan past the specification.
The H cases on the high-power variant and the power-down mode (H1, H2, H5)
belong to parts that are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - critical
     - With the output CB strips at half their drawn inductance the core is
       potentially unstable at fast_cold (mu 0.51, a 59 GHz ring).
     - A 4 pF capacitor straight across the output CB bases holds them
       together differentially, and cb_bypass_damped puts about 3.3 ohm in
       series with each output-stage bypass, which damps the loops it forms.
     - make strip-sweep: strips and emitter returns at 0.5 and 2 times, alone
       and together, mu and kick Q at fast_cold in both ranges
       (doc/records/strip_sweep_*.md). The mu and kick rows at every corner.
   * - L2
     - critical
     - At fast_cold, deep in saturation, the output CB Vcb peaks at 3.99 V
       into 50 ohm and up to 5.18 V into 3:1, over the 3.8 V minimum BVcbo.
     - The output balun's center tap series-resonates the primary's
       common-mode inductance near 120 GHz (about 70 fF and 2.5 ohm), and the
       output CB bases sit at 0.8 of vcc instead of 0.72.
     - Rows output_cb_vcb_saturated (saturation, every corner) and
       output_cb_vcb_vswr (saturation_vswr, fast_cold, four phases). make
       saturation-phases: eight phases with the spur and base-settling
       checks (doc/records/saturation_phases.md).
   * - L3
     - major
     - S11 reaches -6.9 dB (long) and -5.2 dB (short) at fast_cold, and half
       the S21 spread is 1.25 dB at tt.
     - A larger input balun whose secondary loss lowers the input Q, and an
       interstage tuned a little above 60 GHz. The output balun is unchanged.
     - The stretch rows s11_band_high, s11_band_low, s21_flatness_high and
       s21_flatness_low. Any stretch figure missed stands in signoff/pending.
   * - L4
     - major
     - The model's band sweep uses limiters fitted at 60 GHz only.
     - The model's saturation follows a law of frequency, an exponent and a
       curvature of each stage learnt from block runs at 57 and 64 GHz,
       which stop at the rated input. The band sweep learns it too.
     - make band-edges: the model against transistor chains at 57 and
       64 GHz at slow_hot and fast_cold (doc/records/band_edges.md, commit
       0754be6, passed: within 0.82 dB). make band-sweep on the same fit
       (doc/records/band_sweep.md, passed).
   * - L5
     - minor
     - No bench prints PAE, and the band is a few pixels wide on the
       datasheet's curves.
     - The compression measurement prints pae_percent at OP1dB, and the
       datasheet adds S21 and S11 from 50 to 70 GHz on a linear axis.
     - compression_high and compression_low; doc/s_parameters.png.
   * - L6
     - major
     - CI took 31.8 minutes and 156 CPU minutes on one 8-core machine.
     - The compression ladders end 2 to 3 dB past the deepest 1 dB point
       (8 and 7 levels, the small-signal level held 8 ns), and the model
       agreement steps only the levels its fits use (its transistor chain
       at three levels).
     - The clean-clone CI time in the README, with the core count.
   * - L7
     - minor
     - Four missed stretch figures stood in no pending row.
     - Every missed stretch figure is listed in signoff/pending.
     - signoff/pending.
   * - L8
     - major
     - On a fresh clone make typical stopped at its first bench, because the
       model was not built.
     - Every target that simulates builds the layout and the model first.
     - .ci/run runs make typical with one bench before make test. The
       broken records were run again.
   * - H3
     - major
     - A saturation bench driven 10 dB past each corner's own 1 dB point
       under-drives fast_cold by 6 dB.
     - The saturation benches drive every corner at -10 dBm available, the
       datasheet's maximum rated input.
     - saturation and saturation_vswr.
   * - H4
     - major
     - Gain lost after the driver makes the driver work harder: each 0.1 dB
       of its compression costs about 0.6 dB of short-range OP1dB at
       slow_hot.
     - The driver's collector shunt is 4 kohm instead of 2 kohm, and the
       loss of the new input match sits ahead of the driver.
     - Rows driver_compression_high and driver_compression_low (at most
       0.2 dB at slow_hot).

Review of the third cut
-----------------------

The landed third cut was reviewed by reading its netlists and the clean-clone
CI run, by reading the saturated collector and CB base waveforms at
fast_cold, and by runs that CI does not make: the rated drive into 3:1 at the
band edges and at 85 C, a range toggle and a supply ramp under the rated
drive, the inductances scaled with compression at slow_hot, and other
mismatch draws. Cases M3 to M10 come from that review, and M1 and M2 from a
reading of the revised plan by hand arithmetic. M6 (the wake-up under rated
drive) belongs to the power-down mode and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - critical
     - An npn follower on the output CB bases cannot reach 0.8 of vcc (its
       emitter stays a Vbe under vcc, 1.48 V at slow_cold), and tracks
       k(vcc - Vbe).
     - The rppd divider stays. A second 0.8 divider leg on each output CB
       base, switched in for the long range by sg13_hv devices from a range
       level shifter, takes the base from 1.44 to 0.35 kohm.
     - Rows output_cb_sag and output_cb_sag_vswr (at most 100 mV at the
       rated drive), out_cb_base_ratio and out_ce_vcb_v printed by idle_high
       and idle_low, the output_bias row of the drawn stage.
   * - M2
     - major
     - The switched leg is a new path from vcc that power-down must open.
     - Listed with every other path in the plan of the power-down mode
       (design notes). Its switches are sg13_hv devices.
     - The off-current rows of the power-down mode (signoff/pending until
       that mode is built).
   * - M3
     - major
     - Over 100 mismatch samples the driver's collectors came up to 74
       degrees from antiphase (33 over the 30 degree row) and the output
       stage's up to 21.9 degrees.
     - The cause is the output CB devices' base-collector capacitance, whose
       area draw detunes one half's collector tank. Its common mode reached
       the driver through the output balun's center-tap feed, vcc and the
       interstage center tap. The output center tap is now fed through a
       damped 300 pH line, which keeps that common mode off vcc and leaves
       no common-mode resonance in the band.
     - The imbalance rows at every corner and over CI's ten samples, and
       make imbalance-100 (100 samples on a seed that neither CI nor the
       design work used, with its distribution; doc/records).
   * - M4
     - major
     - At 57 GHz into 3:1 at 90 degrees at fast_cold the output CB Vcb
       reached 3.86 V.
     - The stiff CB base of M1 and the center-tap feed of M3.
     - Rows output_cb_vcb_vswr_57ghz and output_cb_vcb_vswr_64ghz beside the
       60 GHz row, and make saturation-phases at eight phases and 57, 60
       and 64 GHz.
   * - M5
     - major
     - out_cb_base_ua read the device's own base current and left out what
       a saturated device sends into its substrate.
     - The device figure is now out_cb_device_ib_ua. The saturation benches
       print the DC current that each base network delivers, from three
       operating points (as it stands, 50 uA drawn from each base, supply
       50 mV higher) and the base's fall in the hold.
     - tests/test_saturation.py (known resistance and current, a factor of 2,
       a swapped sign, missing vectors), and a schematic run against the
       divider resistors' own currents (within 0.01 uA).
   * - M6
     - major
     - A supply ramp under the rated drive peaks the output CB Vcb at
       3.80 V, because the CB bases come up behind the collector swing.
     - Due with the power-down mode's wake sequence.
     - The wake-up bench under rated drive (signoff/pending).
   * - M7
     - minor
     - README and datasheet quoted a failed CI run and records of the second
       cut.
     - Every record rerun on the landed version, each naming the commit it
       ran on and whether it passed; doc/figures.py writes the README's and
       the datasheet's tables from one whole clean-clone CI run, whose
       commit each table names.
     - README, datasheet and signoff/pending read against that run.
   * - M8
     - minor
     - The strip sweep ran only mu and the kick, while the emitter returns
       move the stage gain by 4 to 5 dB.
     - make strip-sweep also runs compression_high and compression_low at
       slow_hot in each of its six cases.
     - doc/records/strip_sweep_*_compression.md; every miss in
       signoff/pending.
   * - M9
     - major
     - make typical judged every row at tt and stopped at the driver
       compression row.
     - make typical runs every transistor bench in one signoff sim call on
       the machine's cores; sweeps/typical.py sorts signoff's own status of
       each row by the row's corners, so a row bound at slow_hot or
       fast_cold and a stretch row are printed and gate nothing, while a
       failed run or a row that applies at tt and misses fails the job.
     - tests/test_typical.py; a fresh-clone make typical, timed in the
       README.
   * - M10
     - minor
     - The 4 pF cross capacitor was one plate left of the axis, so the
       extracted cbn carried 44.1 fF to ground against 22.9 fF on cbp.
     - Two 2 pF halves in anti-parallel, mirrored about the axis.
     - Extracted 32.9 and 33.0 fF on cbp and cbn; the imbalance rows.

Review of the finished third cut
--------------------------------

The landed version with the switched long-range divider legs (4637377) was
reviewed by reading its netlists and a clean-clone CI run and by runs that CI
does not make, and the plan's new sections (one regulated CB base network for
both ranges, CI at the cost of its physics) were then read by hand
arithmetic. Cases N1 to N10 belong to the regulated CB base and the
power-down mode, which are not built yet, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - N11
     - major
     - CI could not land on a 2-core machine: 285 CPU minutes on the machine
       that measured them, and the new rows of the regulated CB base add
       about 84 more, while running work side by side saves wall time and
       no CPU.
     - Each run's cost is tabled before it is committed. Compression starts
       from its operating point and holds only the grid levels around the
       1 dB point that its AC gain predicts; the model's block runs hold
       each level as long as its settling check needs and start the
       driver's ladder under its fit window. The budget is the wall time of
       `.ci/run` on 2 cores.
     - The cost table in the design notes (CI at the cost of its physics),
       doc/records/ci_cost.md (make ci-cost) and the clean-clone CI on
       2 cores, timed in the README.
   * - N12
     - minor
     - The rating covered the short range into 3:1, past BVcbo; its 0.5 ps
       figures do not converge; the settling row gave one time of four.
     - Long range named, steps stated, slowest time given.
     - tests/test_figures.py
