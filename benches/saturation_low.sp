aubade-chirp held saturated drive, short range, 50 ohm feed
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin high
Vrange range_src 0 {vrange}
Rrange range_src range 1k

* drive: -10 dBm available behind 50 ohm at freq, after an idle span
* The hold is three self-heating time constants of the npn13G2 (about 5 ns).
.param freq=60e9 available=-10 idle=1.5n ramp=0.5n hold=15n
.param emf={sqrt(0.4*pow(10, available/10))}
.csparam drive_hz={freq}
Vdrive_amplitude drive_amplitude 0 pwl(0 0 {idle} 0 {idle+ramp} {emf} {idle+ramp+hold} {emf})
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*{freq}*time)
Rsource drive_emf rfin 50

* feed, with current sensing at rfout and at the load
Vfeed rfout load 0
Rload load load_return 50
Vload load_return 0 0

Xdut rfin rfout vcc 0 range ibias aubade_chirp

* output CB base probes, off except in the second operating point
.param probe=50u
.csparam probe_amps={probe}
.csparam supply_volts={vdd}
Iprobe_p xdut.xopen.xout.out_cbp 0 dc 0
Iprobe_n xdut.xopen.xout.out_cbn 0 dc 0

.save v(drive_amplitude) v(rfout) v(load) i(vfeed) i(vload) v(vcc) v(vdd_pkg) i(vsupply)
.save v(xdut.xopen.xdrv.drv_bp) v(xdut.xopen.xdrv.drv_bn) v(xdut.xopen.xdrv.drv_ep) v(xdut.xopen.xdrv.drv_en) v(xdut.xopen.xdrv.drv_cbp) v(xdut.xopen.xdrv.drv_cbn)
.save v(xdut.xopen.xdrv.xdriver.cp) v(xdut.xopen.xdrv.xdriver.cn) v(xdut.xopen.drv_op) v(xdut.xopen.drv_on)
.save v(xdut.xopen.out_bp) v(xdut.xopen.out_bn) v(xdut.xopen.xout.out_ep) v(xdut.xopen.xout.out_en) v(xdut.xopen.xout.out_cbp) v(xdut.xopen.xout.out_cbn)
.save v(xdut.xopen.xout.xoutput.cp) v(xdut.xopen.xout.xoutput.cn) v(xdut.xopen.out_op) v(xdut.xopen.out_on)
.save @q.xdut.xopen.xdrv.xdriver.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xdrv.xdriver.xcb_n.qnpn13g2[ib]
.save @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
.save v(ibias) v(xdut.xopen.bias2) v(xdut.xopen.xbias.helper_c) v(xdut.xopen.xbias.cascode_b) v(xdut.xopen.xbias.ref_c)

.control
set num_threads=1

* output CB base networks at idle: as they stand, probed, supply raised
* The three operating points give each base network's DC resistance and its
* pull towards vcc, from which the post reads the current it delivers in the
* hold. Both bases are probed at once, as the drive pulls them down together.
op
set idle_plot = $curplot
let device_p = @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib]
let device_n = @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
alter iprobe_p dc = $&probe_amps
alter iprobe_n dc = $&probe_amps
op
set drawn_plot = $curplot
let device_p = @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib]
let device_n = @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
alter iprobe_p dc = 0
alter iprobe_n dc = 0
let raised = supply_volts + 0.05
alter vsupply dc = $&raised
op
set raised_plot = $curplot
let device_p = @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib]
let device_n = @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
alter vsupply dc = $&supply_volts

* trapezoidal steps of 0.5 ps at reltol 1e-3, as in the compression benches; 1 ps
* steps moved the 3:1 base fall by up to 17 mV and saved little time
option reltol=1e-3
tran 0.5p 17n 0 0.5p
rusage traniter tranpoints rejected trantime time

* constants for the post, as full-length vectors
let drive_frequency = 0*time + drive_hz
let out_cb_probe_a = 0*time + probe_amps
let vcc_idle_op_v = 0*time + {$idle_plot}.v(vcc)
let vcc_drawn_op_v = 0*time + {$drawn_plot}.v(vcc)
let vcc_raised_op_v = 0*time + {$raised_plot}.v(vcc)
foreach side p n
  let out_cb{$side}_idle_op_v = 0*time + {$idle_plot}.v(xdut.xopen.xout.out_cb{$side})
  let out_cb{$side}_drawn_op_v = 0*time + {$drawn_plot}.v(xdut.xopen.xout.out_cb{$side})
  let out_cb{$side}_raised_op_v = 0*time + {$raised_plot}.v(xdut.xopen.xout.out_cb{$side})
  let out_cb{$side}_idle_op_a = 0*time + {$idle_plot}.device_{$side}
  let out_cb{$side}_drawn_op_a = 0*time + {$drawn_plot}.device_{$side}
  let out_cb{$side}_raised_op_a = 0*time + {$raised_plot}.device_{$side}
end
write saturation.raw
.endc
.end
