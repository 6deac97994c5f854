output CB base networks of known resistance and pull, for the saturation benches' operating points
.param vdd=2.5

* CB stand-ins with a strong Early effect, so each base current moves with its base
.model standin npn bf=80 vaf=5
.subckt standin_device c b e
Qnpn13g2 c b e standin
.ends

.subckt output_stage cbp cbn vcc
Rtop_p vcc cbp 1.8k
Rbottom_p cbp 0 7.2k
Rtop_n vcc cbn 3k
Rbottom_n cbn 0 3k
Xcb_p vcc cbp emitter_p standin_device
Xcb_n vcc cbn emitter_n standin_device
Ice_p emitter_p 0 1m
Ice_n emitter_n 0 2m
.ends

.subckt output_section vcc
Xoutput out_cbp out_cbn vcc output_stage
.ends

.subckt core vcc
Xout vcc output_section
.ends

.subckt chip vcc
Xopen vcc core
.ends

Vsupply vdd_pkg 0 {vdd}
Rpackage vdd_pkg vcc 0.2
Xdut vcc chip
