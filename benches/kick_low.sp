aubade-chirp kicked ring-down of the inner loops, short range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin high through 1 kohm
Vrange range_src 0 {vrange}
Rrange range_src range 1k

* ports terminated, no drive
Rin rfin 0 50
Rout rfout 0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

* kick schedule, the same as in measure/ring.py
* Each kick lasts 1 ps with 1 ps edges. The CE bases and center taps on the bias feeds
* take 50 uA (about 0.1 fC) and the rest 0.2 mA, so that no node moves by more than a
* few mV. The inner nets are reached by their flattened names.
.param first=1.5n spacing=1.25n
.func kick(n) {first + n*spacing}
.param edge=1p top=1p peak=0.2m peak_base=50u

* common mode into the driver CB strip
Ikick_drv_cbp 0 xdut.xopen.xdrv.drv_cbp pwl(0 0 {kick(0)} 0 {kick(0)+edge} {peak} {kick(0)+edge+top} {peak} {kick(0)+2*edge+top} 0)
Ikick_drv_cbn 0 xdut.xopen.xdrv.drv_cbn pwl(0 0 {kick(0)} 0 {kick(0)+edge} {peak} {kick(0)+edge+top} {peak} {kick(0)+2*edge+top} 0)

* common mode into the output CB strip
Ikick_out_cbp 0 xdut.xopen.xout.out_cbp pwl(0 0 {kick(1)} 0 {kick(1)+edge} {peak} {kick(1)+edge+top} {peak} {kick(1)+2*edge+top} 0)
Ikick_out_cbn 0 xdut.xopen.xout.out_cbn pwl(0 0 {kick(1)} 0 {kick(1)+edge} {peak} {kick(1)+edge+top} {peak} {kick(1)+2*edge+top} 0)

* center taps
Ikick_drv_ct 0 xdut.xopen.xdrv.drv_ct pwl(0 0 {kick(2)} 0 {kick(2)+edge} {peak_base} {kick(2)+edge+top} {peak_base} {kick(2)+2*edge+top} 0)
Ikick_int_pct 0 xdut.xopen.xint.int_pct pwl(0 0 {kick(3)} 0 {kick(3)+edge} {peak} {kick(3)+edge+top} {peak} {kick(3)+2*edge+top} 0)
Ikick_out_ct 0 xdut.xopen.out_ct pwl(0 0 {kick(4)} 0 {kick(4)+edge} {peak_base} {kick(4)+edge+top} {peak_base} {kick(4)+2*edge+top} 0)
Ikick_bout_pct 0 xdut.xopen.xbalun.bout_pct pwl(0 0 {kick(5)} 0 {kick(5)+edge} {peak} {kick(5)+edge+top} {peak} {kick(5)+2*edge+top} 0)

* supply, chip side of the package
Ikick_vcc 0 vcc pwl(0 0 {kick(6)} 0 {kick(6)+edge} {peak} {kick(6)+edge+top} {peak} {kick(6)+2*edge+top} 0)

* differential into each stage input, into bp and out of bn
Ikick_drv_b xdut.xopen.xdrv.drv_bn xdut.xopen.xdrv.drv_bp pwl(0 0 {kick(7)} 0 {kick(7)+edge} {peak_base} {kick(7)+edge+top} {peak_base} {kick(7)+2*edge+top} 0)
Ikick_out_b xdut.xopen.out_bn xdut.xopen.out_bp pwl(0 0 {kick(8)} 0 {kick(8)+edge} {peak_base} {kick(8)+edge+top} {peak_base} {kick(8)+2*edge+top} 0)

.save v(xdut.xopen.xdrv.drv_cbp) v(xdut.xopen.xdrv.drv_cbn) v(xdut.xopen.xout.out_cbp) v(xdut.xopen.xout.out_cbn)
.save v(xdut.xopen.xdrv.drv_ct) v(xdut.xopen.xint.int_pct) v(xdut.xopen.out_ct) v(xdut.xopen.xbalun.bout_pct) v(vcc)
.save v(xdut.xopen.xdrv.drv_bp) v(xdut.xopen.xdrv.drv_bn) v(xdut.xopen.out_bp) v(xdut.xopen.out_bn)
.save v(xdut.xopen.drv_op) v(xdut.xopen.drv_on) v(xdut.xopen.out_op) v(xdut.xopen.out_on)

.control
set num_threads=1

* Trapezoidal steps of at most 0.25 ps, so the integrator adds no damping of its own
option method=trap
tran 0.25p 12.75n 0 0.25p
rusage traniter tranpoints rejected trantime time

let complete = 0
let complete = vecmax(time) ge 12.74n
if complete = 0
  echo "ERROR: transient did not reach 12.75 ns"
  quit 1
end

* observed signals
let drv_cb_sum = v(xdut.xopen.xdrv.drv_cbp) + v(xdut.xopen.xdrv.drv_cbn)
let out_cb_sum = v(xdut.xopen.xout.out_cbp) + v(xdut.xopen.xout.out_cbn)
let drv_ct_tap = v(xdut.xopen.xdrv.drv_ct)
let int_pct_tap = v(xdut.xopen.xint.int_pct)
let out_ct_tap = v(xdut.xopen.out_ct)
let bout_pct_tap = v(xdut.xopen.xbalun.bout_pct)
let vcc_chip = v(vcc)
let drv_b_diff = v(xdut.xopen.xdrv.drv_bp) - v(xdut.xopen.xdrv.drv_bn)
let out_b_diff = v(xdut.xopen.out_bp) - v(xdut.xopen.out_bn)
let drv_c_diff = v(xdut.xopen.drv_op) - v(xdut.xopen.drv_on)
let out_c_diff = v(xdut.xopen.out_op) - v(xdut.xopen.out_on)
write kick.raw drv_cb_sum out_cb_sum drv_ct_tap int_pct_tap out_ct_tap bout_pct_tap vcc_chip drv_b_diff out_b_diff drv_c_diff out_c_diff
quit 0
.endc
.end
