cb_bypass capacitance at 60 GHz
.include ../circuits/cb_bypass.spice

Vtest top 0 dc 0 ac 1
Xdut top 0 cb_bypass

.control
set num_threads=1
ac lin 1 60e9 60e9
let admittance = -i(vtest)
let bypass_pf = 1e12 * imag(admittance) / (2 * 3.141592653589793 * 60e9)
echo "bypass_pf = $&bypass_pf"
.endc
.end
