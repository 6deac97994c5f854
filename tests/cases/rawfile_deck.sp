rawfile test cases, writes rawfile_tran.raw, rawfile_tran_ascii.raw, rawfile_ac.raw, rawfile_ac_ascii.raw and rawfile_two_plots.raw
.subckt stage a b
R1 a n 1k
C1 n 0 1p
R2 n b 2k
.ends

V1 in 0 dc 0 ac 1 pulse(0 1 0 1p 1p 1 2)
X1 in mid stage
Lfeed mid out 1n
Rload out 0 3k

.save v(in) v(out) v(x1.n) i(v1) i(lfeed) @rload[i]

.control
set num_threads=1

* step response
tran 50p 5n
write rawfile_tran.raw v(out) v(x1.n) i(v1) @rload[i]
set filetype=ascii
write rawfile_tran_ascii.raw v(out) v(x1.n) i(v1) @rload[i]

* small signal
* Device currents such as @rload[i] have no AC values, so the inductor
* branch current is written instead.
set filetype=binary
ac dec 5 1e6 1e12
let gain = v(out)/v(in)
write rawfile_ac.raw v(out) v(x1.n) i(v1) i(lfeed) gain
set filetype=ascii
write rawfile_ac_ascii.raw v(out) v(x1.n) i(v1) i(lfeed) gain

* two plots in one file, the transient first
set filetype=binary
setplot tran1
write rawfile_two_plots.raw v(out)
set appendwrite
setplot ac1
write rawfile_two_plots.raw v(out)
.endc
.end
