aubade-chirp full chain, stepped around the model's 1 dB point
.include ${header}
.include ${netlist}
.include ${root}/circuits/top_level.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m
Vrange range_src 0 ${range_level}
Rrange range_src range 1k

* drive: 50 ohm source, EMF stepped by the script
Vdrive_amplitude drive_amplitude 0 pwl(${drive})
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*${frequency}*time)
Rsource drive_emf rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(rfout) v(drive_amplitude)

.control
set num_threads=1
option reltol=1e-3
tran 0.5p ${stop} 0 0.5p
rusage traniter tranpoints rejected trantime time
write ${dir}/${name}.raw
.endc
.end
