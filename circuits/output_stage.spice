* output_stage: 60 GHz output cascode, pseudo-differential npn13G2
.subckt output_stage bp bn op on cbp cbn ct bias ep en vcc gnd leg_pg leg_ng

* CE base feed
* 2.4 kohm is 48 kohm over the 20 CE emitters, so the base-current drop matches the mirror reference.
* Half this value let the class-AB current rise take the short range to 41 mW at compression.
Xfeed bias ct gnd rppd w=1u l=6.47u b=0

* CE devices, p half
* Five separate instances per half so the 10% area draws average out (about 4.5% on the half current).
Xce_p1 cp bp ep gnd npn13G2 Nx=2
Xce_p2 cp bp ep gnd npn13G2 Nx=2
Xce_p3 cp bp ep gnd npn13G2 Nx=2
Xce_p4 cp bp ep gnd npn13G2 Nx=2
Xce_p5 cp bp ep gnd npn13G2 Nx=2
Xce_p6 cp bp ep gnd npn13G2 Nx=2
Xce_p7 cp bp ep gnd npn13G2 Nx=2

* CE devices, n half
Xce_n1 cn bn en gnd npn13G2 Nx=2
Xce_n2 cn bn en gnd npn13G2 Nx=2
Xce_n3 cn bn en gnd npn13G2 Nx=2
Xce_n4 cn bn en gnd npn13G2 Nx=2
Xce_n5 cn bn en gnd npn13G2 Nx=2
Xce_n6 cn bn en gnd npn13G2 Nx=2
Xce_n7 cn bn en gnd npn13G2 Nx=2

* CB devices
* One Nx=10 per half keeps the collector capacitance low (five Nx=2 units added about 7 fF
* on each collector and tuned the output 4 GHz low). Its area draw moves the B-C capacitance
* on the tank, so the halves stay balanced only as far as the output balun's center tap
* holds the common mode at 60 GHz.
Xcb_p op cbp cp gnd npn13G2 Nx=10
Xcb_n on cbn cn gnd npn13G2 Nx=10

* collector shunt
* 8 kohm across the collectors keeps the output resistance positive near 66 GHz
* at fast_cold (|S22| reached 1.013). It takes under 4% of the output power.
Xrsh op on gnd rppd w=1u l=30.8u b=0

* CB base cross capacitor
* 4 pF straight across the bases holds them together differentially from 30 GHz up,
* so the strips and bypasses no longer set the base impedance in band. Any series
* resistance here made the core less stable with the strips at half or twice.
* It is drawn as two 2 pF halves in anti-parallel, so each base carries one bottom plate.
Xdamp_c1 cbp cbn cap_cmim w=36.75u l=36.75u
Xdamp_c2 cbn cbp cap_cmim w=36.75u l=36.75u

* CB base divider
* 0.78 of vcc, 0.31 mA a base, 1.44 kohm. It alone holds the bases in the short range.
Xdiv_top_p vcc cbp gnd rppd w=1u l=6.83u b=0
Xdiv_bot_p cbp gnd gnd rppd w=1u l=24.97u b=0
Xdiv_top_n vcc cbn gnd rppd w=1u l=6.83u b=0
Xdiv_bot_n cbn gnd gnd rppd w=1u l=24.97u b=0

* CB base leg, long range
* A second 0.78 divider on each base takes the long-range Thevenin from 1.44 to
* 0.35 kohm a base. The saturated CB devices draw several hundred uA from their
* bases at the rated drive, which at 1.44 kohm let the bases fall up to 0.35 V and
* added that to the collector-base peak. The leg is switched at both ends because
* a leg open at one end still pulls its base. The leg ratio counts about 85 ohm
* of switch on resistance at each end.
Xleg_pmos_p leg_high_p leg_pg vcc vcc sg13_hv_pmos w=80u l=0.45u ng=4 ad=7.6p as=17.4p pd=40.76u ps=101.74u
Xleg_top_p leg_high_p cbp gnd rppd w=3u l=5.6u b=0
Xleg_bottom_p cbp leg_low_p gnd rppd w=3u l=22.99u b=0
Xleg_nmos_p leg_low_p leg_ng gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
Xleg_pmos_n leg_high_n leg_pg vcc vcc sg13_hv_pmos w=80u l=0.45u ng=4 ad=7.6p as=17.4p pd=40.76u ps=101.74u
Xleg_top_n leg_high_n cbn gnd rppd w=3u l=5.6u b=0
Xleg_bottom_n cbn leg_low_n gnd rppd w=3u l=22.99u b=0
Xleg_nmos_n leg_low_n leg_ng gnd gnd sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u

* CB base snubber
* About 38 ohm and 0.25 pF on each base. It damps the common mode, where the two base
* currents add in the strips and the cascode shows negative conductance from 80 to 180 GHz.
Xsnub_rp cbp snub_p gnd rppd w=5u l=0.5u b=0
Xsnub_cp snub_p gnd cap_cmim w=12.7u l=12.7u
Xsnub_rn cbn snub_n gnd rppd w=5u l=0.5u b=0
Xsnub_cn snub_n gnd cap_cmim w=12.7u l=12.7u

.ends output_stage
