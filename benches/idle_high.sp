aubade-chirp quiescent supply and stage currents, long range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin low
Vrange range_src 0 0
Rrange range_src range 1k

* ports terminated, no drive
Rin rfin 0 50
Rout rfout 0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(vdd_pkg) i(vsupply) @l.xdut.xopen.xint.lint_feed[i] @l.xdut.xopen.xbalun.lbout_feed[i]
.save v(vcc) v(xdut.xopen.xout.out_cbp) v(xdut.xopen.xout.out_cbn) v(xdut.xopen.out_bp) v(xdut.xopen.out_bn)
.save v(xdut.xopen.xout.xoutput.cp) v(xdut.xopen.xout.xoutput.cn)

.control
set num_threads=1
tran 50p 200n 0 200p
rusage traniter tranpoints rejected trantime time

* averages over the last 50 ns, after the devices have warmed up
meas tran supply_a avg i(vsupply) from=150n to=200n
meas tran supply_v avg v(vdd_pkg) from=150n to=200n
meas tran driver_a avg @l.xdut.xopen.xint.lint_feed[i] from=150n to=200n
meas tran output_a avg @l.xdut.xopen.xbalun.lbout_feed[i] from=150n to=200n

* output CB bases and CE collector-base junctions
meas tran vcc_v avg v(vcc) from=150n to=200n
meas tran cbp_v avg v(xdut.xopen.xout.out_cbp) from=150n to=200n
meas tran cbn_v avg v(xdut.xopen.xout.out_cbn) from=150n to=200n
meas tran ce_cp avg v(xdut.xopen.xout.xoutput.cp) from=150n to=200n
meas tran ce_bp avg v(xdut.xopen.out_bp) from=150n to=200n
meas tran ce_cn avg v(xdut.xopen.xout.xoutput.cn) from=150n to=200n
meas tran ce_bn avg v(xdut.xopen.out_bn) from=150n to=200n

let power_mw = -supply_a * supply_v * 1e3
let driver_ma = driver_a * 1e3
let output_ma = output_a * 1e3
let driver_to_target = driver_ma / 4.8
let output_to_target = output_ma / 16.8
let ratio_p = cbp_v / vcc_v
let ratio_n = cbn_v / vcc_v
let ce_vcb_p = ce_cp - ce_bp
let ce_vcb_n = ce_cn - ce_bn
let out_ce_vcb_v = (ce_vcb_p + ce_vcb_n - abs(ce_vcb_p - ce_vcb_n)) / 2
echo "power_mw = $&power_mw"
echo "driver_ma = $&driver_ma"
echo "output_ma = $&output_ma"
echo "driver_to_target = $&driver_to_target"
echo "output_to_target = $&output_to_target"
echo "out_cb_base_ratio = $&ratio_p"
echo "out_cb_base_ratio = $&ratio_n"
echo "out_ce_vcb_v = $&out_ce_vcb_v"
.endc
.end
