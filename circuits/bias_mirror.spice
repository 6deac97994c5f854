* bias_mirror: HBT bias mirror with 1.2 V range switch
.subckt bias_mirror ibias cascode range bias1 bias2 vcc gnd leg_pg leg_ng

* reference, long range
Xref_long1 ref_c ref_b1 gnd gnd npn13G2 Nx=1      ; 0.6 mA, the stage emitter density
Xref_long2 ref_c ref_b2 gnd gnd npn13G2 Nx=1      ; separate instance, averages the area error
XRref_b1 bias2 ref_b1 gnd rppd w=0.5u l=94.25u    ; 48 kohm, stage feed times its emitter count
XRref_b2 bias2 ref_b2 gnd rppd w=0.5u l=94.25u

* reference, switched in for short range
Xref_short1 ref_c ref_b3 gnd gnd npn13G2 Nx=1     ; same units, so the density halves exactly
Xref_short2 ref_c ref_b4 gnd gnd npn13G2 Nx=1
XRref_b3 switched ref_b3 gnd rppd w=0.5u l=94.25u
XRref_b4 switched ref_b4 gnd rppd w=0.5u l=94.25u

* cascode
* The reference collectors are held near the CE collector voltage (about 0.9 V),
* so the units dissipate and heat like the stage devices.
Xcascode cascode cascode_b ref_c gnd npn13G2 Nx=2   ; 1.2 mA in both ranges
XRdiv_top vcc cascode_b gnd rppd w=0.5u l=45.1u   ; 23 kohm, 0.72 of vcc with the bottom leg
XRdiv_bottom cascode_b gnd gnd rppd w=0.5u l=116.5u   ; 59 kohm, about 30 uA in the divider
Xcascode_bypass cascode_b gnd cap_cmim w=20u l=20u    ; 0.6 pF

* beta helper
Xhelper helper_c ibias bias2 gnd npn13G2 Nx=1     ; 60 to 120 uA
XRhelper_c vcc helper_c gnd rppd w=1u l=19.08u    ; 5 kohm, keeps Vce below 1.6 V at 2.625 V
XRhelper_pd bias2 gnd gnd rppd w=0.5u l=38.7u     ; 20 kohm, 45 uA floor so the helper never starves
XRlink bias2 bias1 gnd rppd w=20u l=0.5u          ; 10 ohm, carries only the driver base current

* loop compensation
* The ibias node is the only high-impedance node in the loop. 2 pF alone put the
* crossover at 0.3 to 0.85 GHz, on the poles of the 48 kohm base resistors, with
* 8 to 57 degrees of margin (loop_gain). The series 8 pF and 50 ohm add a zero
* that takes the phase back near crossover.
Xcomp ibias gnd cap_cmim w=36u l=36u
Xcomp_zero_c ibias comp_zero cap_cmim w=73u l=73u
Xcomp_zero_r comp_zero gnd gnd rppd w=10u l=1.5u b=0

* range pin
XRrange_pd range gnd gnd rppd w=0.5u l=194.4u     ; 100 kohm, open pin selects the long range

* range select
* The series switch is a PMOS because an NMOS with its gate on range gets only
* about 0.15 V of Vgs at 1.08 V and -20 C. select_n swings between gnd and
* bias2, so no sg13_lv terminal sees more than the range level.
XRselect_pu bias2 select_n gnd rppd w=0.5u l=97u  ; 50 kohm, 2.5 ns edge into the switch gates
XMselect select_n range gnd gnd sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMseries switched select_n bias2 bias2 sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=4.6p pd=21.36u ps=31.84u   ; 0.3 mV drop at tt
XMpulldown switched select_n gnd gnd sg13_lv_nmos w=0.3u l=1u ad=0.1p as=0.1p pd=1.28u ps=1.28u   ; weak, limits crowbar on the way out

* output CB base leg drive
* The leg switches sit on vcc, so this shifter uses sg13_hv devices only and
* swings rail to rail. The pull-up draws current only in the short range.
XRleg_pu vcc leg_select gnd rppd w=0.5u l=194.4u  ; 100 kohm, 25 uA at tt
XMleg_in leg_select range gnd gnd sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* leg gate drivers
* Both gate nets are driven hard, one inverter apart. A leg that conducts at one
* end only pulls its CB base by up to 0.5 V, so that window must stay short.
XMleg_pg_n leg_pg leg_select gnd gnd sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMleg_pg_p leg_pg leg_select vcc vcc sg13_hv_pmos w=8u l=0.45u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMleg_ng_n leg_ng leg_pg gnd gnd sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMleg_ng_p leg_ng leg_pg vcc vcc sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* wiring
Xwire_bias1 bias1 gnd cparasitic c=30f
Xwire_bias2 bias2 gnd cparasitic c=30f
Xwire_ibias ibias gnd cparasitic c=15f
Xwire_ref ref_c gnd cparasitic c=15f
.ends bias_mirror
