aubade-chirp amplitude and phase imbalance between the halves at 60 GHz, long range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin low
Vrange range_src 0 0
Rrange range_src range 1k

* drive behind 50 ohm, load
Vdrive drive 0 dc 0 ac 1
Rsource drive rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(xdut.xopen.drv_op) v(xdut.xopen.drv_on) v(xdut.xopen.out_op) v(xdut.xopen.out_on)

.control
set num_threads=1
ac lin 8 57g 64g
rusage time

* run check
* The figures are read from the fourth point, which must be 60 GHz.
let points = 0
let points = length(frequency)
if points ne 8
  echo "ERROR: the AC run gave $&points points, not 8"
  quit 1
end
let at_60g = abs(real(frequency[3]) - 60e9) lt 1
if at_60g = 0
  echo "ERROR: the fourth point is not 60 GHz"
  quit 1
end

* half ratios
* The phase of minus the ratio is the departure from 180 degrees, already
* folded into -180 to 180.
let driver_ratio = v(xdut.xopen.drv_op) / v(xdut.xopen.drv_on)
let output_ratio = v(xdut.xopen.out_op) / v(xdut.xopen.out_on)
let driver_amplitude_signed = db(driver_ratio[3])
let output_amplitude_signed = db(output_ratio[3])
let driver_phase_signed = 180 / pi * ph(-driver_ratio[3])
let output_phase_signed = 180 / pi * ph(-output_ratio[3])
let driver_amplitude_db = abs(driver_amplitude_signed)
let output_amplitude_db = abs(output_amplitude_signed)
let driver_phase_deg = abs(driver_phase_signed)
let output_phase_deg = abs(output_phase_signed)

* report
echo "# signed, positive half over negative half: driver $&driver_amplitude_signed dB $&driver_phase_signed deg, output stage $&output_amplitude_signed dB $&output_phase_signed deg"
echo "driver_amplitude_db = $&driver_amplitude_db"
echo "driver_phase_deg = $&driver_phase_deg"
echo "output_amplitude_db = $&output_amplitude_db"
echo "output_phase_deg = $&output_phase_deg"
quit 0
.endc
.end
