aubade-chirp driver block: input balun and driver into the output stage's input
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

* drive: 50 ohm source, EMF stepped by the script, or 1 V for the AC run
Vdrive_amplitude drive_amplitude 0 pwl(${drive})
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*${frequency}*time)
Vac drive_emf drive_ac dc 0 ac 1
Rsource drive_ac rfin 50

* The driver's load is the output stage in its place, with its balun and the
* 50 ohm feed. Its input follows its collector load through the CB bases: with
* the collectors on vcc the driver's gain moved by 1 dB at slow_hot.
Rload rfout 0 50
Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(xdut.xopen.out_bp) v(xdut.xopen.out_bn) v(drive_amplitude)

.control
set num_threads=1
option reltol=1e-3
${analysis}
rusage traniter tranpoints rejected trantime time
.endc
.end
