* driver_stage: 60 GHz driver cascode, pseudo-differential npn13G2
.subckt driver_stage bp bn op on cbp cbn ct bias ep en vcc gnd

* CE devices, p half
* Four separate Nx=1 instances a half (0.6 mA an emitter) so that their
* 10% area draws average out. Never merge them with m.
Xce_p1 cp bp ep gnd npn13G2 Nx=1
Xce_p2 cp bp ep gnd npn13G2 Nx=1
Xce_p3 cp bp ep gnd npn13G2 Nx=1
Xce_p4 cp bp ep gnd npn13G2 Nx=1

* CE devices, n half
Xce_n1 cn bn en gnd npn13G2 Nx=1
Xce_n2 cn bn en gnd npn13G2 Nx=1
Xce_n3 cn bn en gnd npn13G2 Nx=1
Xce_n4 cn bn en gnd npn13G2 Nx=1

* CB devices
* One Nx=4 a half, same density as the CE side. A single substrate network on
* each collector costs less than four, and the CB area does not set the current.
Xcb_p op cbp cp gnd npn13G2 Nx=4
Xcb_n on cbn cn gnd npn13G2 Nx=4

* CB base damper
* Each base sees half the strip between the bases in the differential mode, and that
* inductance alone took mu to 0.87. 0.49 pF with 10 ohm across the bases grounds them
* differentially, and the resistor damps the tank it would form with the strip.
Xdamp_c cbp damp cap_cmim w=18u l=18u
Xdamp_r damp cbn gnd rppd w=20u l=0.5u b=0

* collector shunt
* 4 kohm across the collectors. 2 kohm made the bare stage unconditionally stable,
* but the gain it cost made the driver compress 0.23 dB at the short-range OP1dB
* at slow_hot; the drawn core stays stable with 4 kohm (sparam, kick).
Xrsh op on gnd rppd w=1u l=15.1u

* collector tuning
* 12 fF, resonates the interstage primary at 57 to 64 GHz
Xcop op on cap_cmim w=2.8u l=2.8u

* CE base feed
* 6 kohm is 48 kohm over the 8 CE emitters, matching the mirror reference
Xrct bias ct gnd rppd w=1u l=23.2u

* CB base divider
* One leg a base, so the two bases stay separate nodes joined only by the strip.
* Each leg is 4.7 kohm over 12 kohm, together 0.72 of vcc at 0.3 mA. The driver's CB
* bases draw at most 7 uA each, about 22 mV through 3.4 kohm, and the driver never
* swings near BVceo, so the divider runs leaner than the output stage's.
Xrcb_top_p vcc cbp gnd rppd w=1u l=17.67u
Xrcb_bot_p cbp gnd gnd rppd w=1u l=45.83u
Xrcb_top_n vcc cbn gnd rppd w=1u l=17.67u
Xrcb_bot_n cbn gnd gnd rppd w=1u l=45.83u

.ends driver_stage
