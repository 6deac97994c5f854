* driver_core: driver stage with its CB strip and both bypass cells
* Layout check only. The strip is one net here, since its inductance lives in the top level.
.include driver_stage.spice
.include cb_bypass.spice

.subckt driver_core bp bn op on ct bias ep en vcc gnd
Xstage bp bn op on cb cb ct bias ep en vcc gnd driver_stage
Xbypass1 cb gnd cb_bypass
Xbypass2 cb gnd cb_bypass
.ends driver_core
