* aubade_chirp_model: behavioural chain of the driver, two chirp_stage instances
* The deck loads chirp_stage.osdi (osdi in .spiceinit, or pre_osdi) and the
* fitted cards chirp_driver and chirp_output, and steps the transient by
* 0.1 ps at most, because coarser steps make the stage envelopes read low.

.subckt aubade_chirp_model rfin rfout vcc gnd range ibias

* unmodelled pins
* Note that a bench current source on ibias would lift the pin to 1.2 MV
* here, so the model's decks leave ibias open.
Rvcc vcc gnd 1G
Ribias ibias gnd 1G

* stages
Ndriver rfin gnd mid_p mid_n range gnd chirp_driver
Noutput mid_p mid_n rfout gnd range gnd chirp_output

* The interstage pair has no DC path of its own, so its common mode is held here.
Rmid_p mid_p gnd 1G
Rmid_n mid_n gnd 1G

.ends aubade_chirp_model
