* output_core: output stage with its CB strip and both bypass cells
* Layout check only. The strip is one net here, since its inductance lives in the top level.
.include output_stage.spice
.include cb_bypass_damped.spice

.subckt output_core bp bn op on ct bias ep en vcc gnd leg_pg leg_ng
Xstage bp bn op on cb cb ct bias ep en vcc gnd leg_pg leg_ng output_stage
Xbypass1 cb gnd cb_bypass_damped
Xbypass2 cb gnd cb_bypass_damped
.ends output_core
