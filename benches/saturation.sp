aubade-chirp held saturated drive at 60 GHz, long range, 50 ohm feed
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin low
Vrange range_src 0 0
Rrange range_src range 1k

* drive: -10 dBm available behind 50 ohm, after an idle span
* The self-heating time constant of every npn13G2 is about 5 ns, and the hold
* is three of them. At fast_cold the output CB bases then move under 2 mV in
* the last 5 ns into 50 ohm, and up to 5 mV into the 3:1 load.
.param available=-10 idle=1.5n ramp=0.5n hold=15n
.param emf={sqrt(0.4*pow(10, available/10))}
Vdrive_amplitude drive_amplitude 0 pwl(0 0 {idle} 0 {idle+ramp} {emf} {idle+ramp+hold} {emf})
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*60e9*time)
Rsource drive_emf rfin 50

* feed, with current sensing at rfout and at the load
Vfeed rfout load 0
Rload load load_return 50
Vload load_return 0 0

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(drive_amplitude) v(rfout) v(load) i(vfeed) i(vload)
.save v(xdut.xopen.xdrv.drv_bp) v(xdut.xopen.xdrv.drv_bn) v(xdut.xopen.xdrv.drv_ep) v(xdut.xopen.xdrv.drv_en) v(xdut.xopen.xdrv.drv_cbp) v(xdut.xopen.xdrv.drv_cbn)
.save v(xdut.xopen.xdrv.xdriver.cp) v(xdut.xopen.xdrv.xdriver.cn) v(xdut.xopen.drv_op) v(xdut.xopen.drv_on)
.save v(xdut.xopen.out_bp) v(xdut.xopen.out_bn) v(xdut.xopen.xout.out_ep) v(xdut.xopen.xout.out_en) v(xdut.xopen.xout.out_cbp) v(xdut.xopen.xout.out_cbn)
.save v(xdut.xopen.xout.xoutput.cp) v(xdut.xopen.xout.xoutput.cn) v(xdut.xopen.out_op) v(xdut.xopen.out_on)
.save @q.xdut.xopen.xdrv.xdriver.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xdrv.xdriver.xcb_n.qnpn13g2[ib]
.save @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
.save v(ibias) v(xdut.xopen.bias2) v(xdut.xopen.xbias.helper_c) v(xdut.xopen.xbias.cascode_b) v(xdut.xopen.xbias.ref_c)

.control
set num_threads=1

* trapezoidal steps of 0.5 ps at reltol 1e-3, as in the compression benches
option reltol=1e-3
tran 0.5p 17n 0 0.5p
write saturation.raw
.endc
.end
