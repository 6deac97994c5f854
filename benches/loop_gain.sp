aubade-chirp bias mirror loop gain, Tian probe at the cascode joint, both ranges
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin, set from the control section
Vrange range_src 0 dc {vrange}
Rrange range_src range 1k

* ports terminated, no drive
Rin rfin 0 50
Rout rfout 0 50

Xdut rfin rfout vcc 0 range ibias cascode aubade_chirp_open

* Tian probe
* The 0 V source closes the DC loop. Its + side is ibias, the input of the
* loop, and the current source injects into ibias.
Vprobe ibias cascode dc 0 ac 1
Iprobe 0 ibias dc 0 ac 0

.save v(ibias) v(cascode) i(vprobe)

.control
set num_threads=1
let short_level = @vrange[dc]

* long range
alter vrange dc = 0
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g

* short range
alter vrange dc = $&short_level
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 50 1k 100g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1k 100g
rusage time

* run check
* The vectors are gathered from the four plots by name, so a missing run
* must stop here rather than shift the plots by one.
strcmp plot_differs $curplot ac4
if $plot_differs ne 0
  echo "ERROR: expected four AC runs, the last plot is $curplot"
  quit 1
end

* gather and write
let long_ibias = ac1.v(ibias)
let long_cascode = ac1.v(cascode)
let long_probe = ac2.i(vprobe)
let short_ibias = ac3.v(ibias)
let short_cascode = ac3.v(cascode)
let short_probe = ac4.i(vprobe)
write loop.raw frequency long_ibias long_cascode long_probe short_ibias short_cascode short_probe
quit 0
.endc
.end
