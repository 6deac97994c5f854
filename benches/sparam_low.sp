aubade-chirp S-parameters, short range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin high
Vrange range_src 0 {vrange}
Rrange range_src range 1k

* ports
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.control
set num_threads=1
sp lin 399 1e9 200e9 0
rusage time
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
