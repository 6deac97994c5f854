aubade-chirp stepped 60 GHz compression, long range
.include ../circuits/aubade_chirp.spice

* supply, package and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin low
Vrange range_src 0 0
Rrange range_src range 1k

* drive: EMF peak for an available power in dBm behind 50 ohm
.func emf(dbm) {sqrt(0.4*pow(10, dbm/10))}

* An idle window at the operating point, the small-signal level, then levels 2 dB apart
* on the even-dBm grid, from the first one (Vfirst) to the run's end. The control block
* sets both so that the levels span the input 1 dB point that the AC gain predicts,
* 1.5 dB either side at least. The first level takes the whole step from -50 dBm and is
* held 20 ns, the others 15 ns. The small-signal level moved less than 0.001 dB between
* 2 and 8 ns after its step, so it is held 8 ns.
.param idle=1.5n small=8n entry=20n hold=15n ramp=0.1n
.param ladder={idle+small+entry}
Vstep step 0 pwl(
+ 0 0 {idle} 0
+ {idle+ramp} 1 {idle+small} 1
+ {idle+small+ramp} 2 {ladder} 2
+ {ladder+ramp} 3 {ladder+hold} 3
+ {ladder+hold+ramp} 4 {ladder+2*hold} 4
+ {ladder+2*hold+ramp} 5 {ladder+3*hold} 5
+ {ladder+3*hold+ramp} 6 {ladder+4*hold} 6 )
Vfirst first 0 dc -30
Bdrive_amplitude drive_amplitude 0 v=v(step) <= 1 ? v(step)*emf(-50) :
+ emf(-50 + min(v(step) - 1, 1)*(v(first) + 50) + 2*max(v(step) - 2, 0))
.csparam ladder_s={ladder}
.csparam hold_s={hold}
Bdrive drive_src 0 v=v(drive_amplitude)*sin(2*3.141592653589793*60e9*time)
Vac drive_src drive_emf dc 0 ac 1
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

* ladder from the AC gain (1 V EMF): the input 1 dB point falls 0.67 dB for
* each dB of gain, -24.5 dBm at 33.3 dB (the four corners within 0.34 dB)
ac lin 1 60e9 60e9
let gain_db = db(2*v(rfout))
let predicted_dbm = -24.5 - 0.67*(gain_db - 33.3)
let first_dbm = 2*floor((predicted_dbm - 1.5)/2)
let last_dbm = -2*floor(-(predicted_dbm + 1.5)/2)
let levels = (last_dbm - first_dbm)/2 + 1
let stop_time = ladder_s + (levels - 1)*hold_s
echo "ladder: AC gain $&gain_db dB, predicted input 1 dB point $&predicted_dbm dBm, levels $&first_dbm to $&last_dbm dBm"
if levels gt 5
  echo "ERROR: the bench holds at most five levels"
  quit 1
end
alter vfirst dc = $&first_dbm

* Trapezoidal steps of 0.5 ps at reltol 1e-3 stay within 0.02 dB of reltol
* 1e-4 up to the 1 dB point (0.07 dB at 4 dB of compression) in a third of
* the time. Gear damps the tone by 0.25 dB and 1 ps steps lose 0.1 dB.
option reltol=1e-3
tran 0.5p $&stop_time 0 0.5p
rusage traniter tranpoints rejected trantime time
write compression.raw
.endc
.end
