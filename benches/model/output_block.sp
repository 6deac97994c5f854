aubade-chirp output block: interstage transformer, output stage and output balun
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
Xbias ibias ibias range bias1 bias2 vcc 0 leg_pg leg_ng bias_mirror

* The source stands in for the driver's cascode collectors: a differential
* current with the driver's 4 kohm collector shunt, stepped by the script,
* or 1 mA for the AC run.
Vdrive_amplitude drive_amplitude 0 pwl(${drive})
Bdrive drv_on drv_op i=v(drive_amplitude)*sin(2*3.141592653589793*${frequency}*time)
Iac drv_on drv_op dc 0 ac 1m
Rsource drv_op drv_on 4k
Xint drv_op drv_on out_bp out_ct out_bn vcc 0 interstage
Xout out_bp out_ct out_bn out_op out_on vcc 0 bias2 leg_pg leg_ng output_section
Xbalun out_op out_on rfout vcc 0 output_balun
Rload rfout 0 50

.save v(out_bp) v(out_bn) v(rfout) v(drive_amplitude)

.control
set num_threads=1
option reltol=1e-3
${analysis}
rusage traniter tranpoints rejected trantime time
.endc
.end
