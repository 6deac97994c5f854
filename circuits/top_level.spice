* aubade_chirp top level: the sections and the driver, without the leaf cells
.include coupled_pair.spice
.include interconnect.spice

* input balun and driver, with its strips, bypasses and emitter returns
.subckt driver_section rfin drv_op drv_on vcc gnd bias1
* The balun is large on purpose. The secondary's winding loss (about 13 ohm in
* series with the bases) lowers the Q of the driver's input, whose reactance
* moves by 20 ohm over the corners and ranges, so S11 holds in every case at
* a cost of 0.4 to 1.3 dB of gain at 60 GHz.
Xin_tune rfin gnd cap_cmim w=2.5u l=2.5u
Xbalun_in rfin bin_pct gnd drv_bp drv_ct drv_bn coupled_pair lpri=175p lsec=405p
Xdriver drv_bp drv_bn drv_op drv_on drv_cbp drv_cbn drv_ct bias1 drv_ep drv_en vcc gnd driver_stage
Ldrv_ep drv_ep gnd {drv_return}
Ldrv_en drv_en gnd {drv_return}
Ldrv_strip1 drv_cbx1 drv_cbp {drv_strip_end1}
Ldrv_strip_mid drv_cbp drv_cbn {drv_strip_mid}
Ldrv_strip2 drv_cbn drv_cbx2 {drv_strip_end2}
Xdrv_bypass1 drv_cbx1 gnd cb_bypass
Xdrv_bypass2 drv_cbx2 gnd cb_bypass
.ends driver_section

* interstage transformer with its center-tap feed
.subckt interstage drv_op drv_on out_bp out_ct out_bn vcc gnd
* Tuned a little above 60 GHz to offset the driver input's gain, which falls
* across the band, so S21 stays flat at tt. It gives up to 1.4 dB at 60 GHz
* at fast_cold.
Xxfmr_inter drv_op int_pct drv_on out_bp out_ct out_bn coupled_pair lpri=200p lsec=44p
Lint_feed vcc int_feed 20p
XRint_feed int_feed int_pct Rparasitic r=0.1
Xint_ct int_pct int_damp cap_cmim w=20u l=20u
Xint_damp int_damp gnd gnd rppd w=40u l=0.5u
.ends interstage

* output stage, with its strips, bypasses and emitter returns
.subckt output_section out_bp out_ct out_bn out_op out_on vcc gnd bias2 leg_pg leg_ng
Xoutput out_bp out_bn out_op out_on out_cbp out_cbn out_ct bias2 out_ep out_en vcc gnd leg_pg leg_ng output_stage
Lout_ep out_ep gnd {out_return}
Lout_en out_en gnd {out_return}
Lout_strip1 out_cbx1 out_cbp {out_strip_end1}
Lout_strip_mid out_cbp out_cbn {out_strip_mid}
Lout_strip2 out_cbn out_cbx2 {out_strip_end2}
Xout_bypass1 out_cbx1 gnd cb_bypass_damped
Xout_bypass2 out_cbx2 gnd cb_bypass_damped
.ends output_section

* output balun into the 50 ohm feed
.subckt output_balun out_op out_on rfout vcc gnd
Xbalun_out out_op bout_pct out_on rfout bout_sct gnd coupled_pair lpri=280p lsec=38p
* The center tap is fed through a 300 pH line, so the output stage's common mode
* stays off vcc. Through a short feed it reached the interstage center tap, and a
* 10% area error in one output CB device took the driver's collectors up to 74
* degrees apart. About 100 ohm behind 1 pF damps the line's 27 GHz resonance
* with the center tap, which otherwise pumped a parametric oscillation at saturation.
Lbout_feed vcc bout_feed 300p
XRbout_feed bout_feed bout_pct Rparasitic r=0.5
Xbout_feed_block vcc bout_feed_damp cap_cmim w=26u l=26u
Xbout_feed_damp bout_feed_damp bout_feed gnd rppd w=2u l=0.5u b=0
* About 50 fF and 2.5 ohm series-resonate the primary's common-mode inductance
* near 120 GHz. With a 0.6 pF short here the class-AB second harmonic stood
* 0.93 V on the collectors at saturation and took the CB Vcb past BVcbo.
Xbout_ct bout_pct bout_damp cap_cmim w=6u l=6u
Xbout_damp bout_damp gnd gnd rppd w=80u l=0.5u
Xout_tune rfout gnd cap_cmim w=7.5u l=7.5u
.ends output_balun

.subckt aubade_chirp rfin rfout vcc gnd range ibias
* the mirror's cascode collector meets the ibias pin here
Xopen rfin rfout vcc gnd range ibias ibias aubade_chirp_open
.ends aubade_chirp

* The driver with its mirror loop open at the cascode collector, where
* the loop_gain bench places its probe.
.subckt aubade_chirp_open rfin rfout vcc gnd range ibias cascode
Xdrv rfin drv_op drv_on vcc gnd bias1 driver_section
Xint drv_op drv_on out_bp out_ct out_bn vcc gnd interstage
Xout out_bp out_ct out_bn out_op out_on vcc gnd bias2 leg_pg leg_ng output_section
Xbalun out_op out_on rfout vcc gnd output_balun
Xbias ibias cascode range bias1 bias2 vcc gnd leg_pg leg_ng bias_mirror
.ends aubade_chirp_open
