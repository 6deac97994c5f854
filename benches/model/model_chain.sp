aubade-chirp behavioural model chain, stepped drive
.include ${root}/model/aubade_chirp_model.spice
.include ${cards}

* range pin through 1 kohm; ibias stays open on the model
Vrange range_src 0 ${range_level}
Rrange range_src range 1k
Vsupply vcc 0 ${vdd}

* drive: 50 ohm source, EMF stepped by the script
Vdrive_amplitude drive_amplitude 0 pwl(${drive})
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*${frequency}*time)
Rsource drive_emf rfin 50
Rload rfout 0 50

Xmodel rfin rfout vcc 0 range ibias aubade_chirp_model

.save v(rfout) v(drive_amplitude)

.control
set num_threads=1
* The stage envelopes read low with coarser steps (0.15 dB of OP1dB at 0.5 ps).
tran 0.1p ${stop} 0 0.1p
rusage traniter tranpoints rejected trantime time
write ${dir}/${name}.raw
.endc
.end
