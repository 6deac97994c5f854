aubade-chirp stepped 60 GHz compression, short range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin high
Vrange range_src 0 {vrange}
Rrange range_src range 1k

* drive: EMF peak for an available power in dBm behind 50 ohm
.func emf(dbm) {sqrt(0.4*pow(10, dbm/10))}

* one idle span, the small-signal level, then 6 levels
* The input 1 dB point runs from -24.5 dBm (tt) to -20.9 dBm (slow_hot), and the ladder
* reaches about 3 dB past both, so the gain can move by 2 dB and still leave a level on
* each side.
* At slow_cold the output settled within 0.01 dB 2 ns after each step, but at fast_cold
* the level just past the 1 dB point still moved 0.025 dB between 5 and 10 ns. The
* small-signal level moved less than 0.001 dB between 2 and 8 ns after its step at tt,
* slow_hot and fast_cold, so it is held 8 ns.
* The first level takes the whole step from -50 dBm, and at fast_cold it still moved
* 0.011 dB over the last 5 ns of a 15 ns hold, so it is held 20 ns.
.param idle=15n small=8n entry=20n hold=15n ramp=0.1n
.param ladder={idle+small+entry}
Vdrive_amplitude drive_amplitude 0 pwl(
+ 0 0 {idle} 0
+ {idle+ramp} {emf(-50)} {idle+small} {emf(-50)}
+ {idle+small+ramp} {emf(-28)} {ladder} {emf(-28)}
+ {ladder+ramp} {emf(-26)} {ladder+hold} {emf(-26)}
+ {ladder+hold+ramp} {emf(-24)} {ladder+2*hold} {emf(-24)}
+ {ladder+2*hold+ramp} {emf(-22)} {ladder+3*hold} {emf(-22)}
+ {ladder+3*hold+ramp} {emf(-20)} {ladder+4*hold} {emf(-20)}
+ {ladder+4*hold+ramp} {emf(-18)} {ladder+5*hold} {emf(-18)} )
Bdrive drive_emf 0 v=v(drive_amplitude)*sin(2*3.141592653589793*60e9*time)
Rsource drive_emf rfin 50
Rload rfout 0 50

Xdut rfin rfout vcc 0 range ibias aubade_chirp

.save v(rfout) v(drive_amplitude) i(vsupply)
.save v(xdut.xopen.xdrv.drv_bp) v(xdut.xopen.xdrv.drv_bn) v(xdut.xopen.xdrv.drv_ep) v(xdut.xopen.xdrv.drv_en) v(xdut.xopen.xdrv.drv_cbp) v(xdut.xopen.xdrv.drv_cbn)
.save v(xdut.xopen.xdrv.xdriver.cp) v(xdut.xopen.xdrv.xdriver.cn) v(xdut.xopen.drv_op) v(xdut.xopen.drv_on)
.save v(xdut.xopen.out_bp) v(xdut.xopen.out_bn) v(xdut.xopen.xout.out_ep) v(xdut.xopen.xout.out_en) v(xdut.xopen.xout.out_cbp) v(xdut.xopen.xout.out_cbn)
.save v(xdut.xopen.xout.xoutput.cp) v(xdut.xopen.xout.xoutput.cn) v(xdut.xopen.out_op) v(xdut.xopen.out_on)
.save @q.xdut.xopen.xdrv.xdriver.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xdrv.xdriver.xcb_n.qnpn13g2[ib]
.save @q.xdut.xopen.xout.xoutput.xcb_p.qnpn13g2[ib] @q.xdut.xopen.xout.xoutput.xcb_n.qnpn13g2[ib]
.save v(ibias) v(xdut.xopen.bias2) v(xdut.xopen.xbias.helper_c) v(xdut.xopen.xbias.cascode_b) v(xdut.xopen.xbias.ref_c)

.control
set num_threads=1

* Trapezoidal steps of 0.5 ps at reltol 1e-3 stay within 0.02 dB of reltol
* 1e-4 up to the 1 dB point (0.07 dB at 4 dB of compression) in a third of
* the time. Gear damps the tone by 0.25 dB and 1 ps steps lose 0.1 dB.
option reltol=1e-3
tran 0.5p 118n 0 0.5p
write compression.raw
.endc
.end
