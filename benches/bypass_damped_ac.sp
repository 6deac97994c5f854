cb_bypass_damped series capacitance and resistance at 60 GHz
.include ../circuits/cb_bypass_damped.spice

Vtest top 0 dc 0 ac 1
Xdut top 0 cb_bypass_damped

.control
set num_threads=1
ac lin 1 60e9 60e9
let impedance = -1 / i(vtest)
let bypass_pf = -1e12 / (2 * 3.141592653589793 * 60e9 * imag(impedance))
let bypass_ohm = real(impedance)
echo "bypass_pf = $&bypass_pf"
echo "bypass_ohm = $&bypass_ohm"
.endc
.end
