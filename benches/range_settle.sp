range_settle: stage current settling after range pin toggles
.include ../circuits/aubade_chirp.spice

Xdut rfin rfout vcc 0 range ibias aubade_chirp

* supply and bias
Vsupply vdd_pkg 0 {vdd}
Rpkg vdd_pkg vdd_mid 0.2
Lpkg vdd_mid vcc 0.5n
Ibias vcc ibias 1.2m

* range pin, long to short at 20 ns and back at 220 ns
Vrange range_src 0 pulse(0 {vrange} 20n 100p 100p 199.9n 1u)
Rrange range_src range 1k

* rf ports
Rin rfin 0 50
Rout rfout 0 50

.control
set num_threads=1
option method=gear reltol=1e-4
save @l.xdut.xopen.xint.lint_feed[i] @l.xdut.xopen.xbalun.lbout_feed[i] v(range)
tran 20p 420n 0 100p
rusage traniter tranpoints rejected trantime time

* run check
* A failed run leaves no time vector, so the flag keeps its zero.
let complete = 0
let complete = vecmax(time) ge 419.9n
if complete = 0
  echo "ERROR: transient did not reach 420 ns"
  quit 1
end
write range_settle.raw @l.xdut.xopen.xint.lint_feed[i] @l.xdut.xopen.xbalun.lbout_feed[i] v(range)

* stage currents
let driver = @l.xdut.xopen.xint.lint_feed[i]
let output = @l.xdut.xopen.xbalun.lbout_feed[i]
let window_short = (time ge 200n) and (time le 220n)
let window_long = (time ge 400n) and (time le 420n)
let after_up = (time ge 20n) and (time le 220n)
let after_down = (time ge 220n) and (time le 420n)

* final values
* The windows are averaged from samples because meas avg returns 0 for a window it cannot cover.
let fill_short = mean(window_short)
let fill_long = mean(window_long)
if fill_short = 0
  echo "ERROR: no samples in the short-range window"
  quit 1
end
if fill_long = 0
  echo "ERROR: no samples in the long-range window"
  quit 1
end
let driver_short = mean(driver * window_short) / fill_short
let driver_long = mean(driver * window_long) / fill_long
let output_short = mean(output * window_short) / fill_short
let output_long = mean(output * window_long) / fill_long
let currents_valid = 0
let currents_valid = (driver_short gt 0) and (driver_long gt 0) and (output_short gt 0) and (output_long gt 0)
if currents_valid = 0
  echo "ERROR: a stage current is missing or not positive"
  quit 1
end

* settling, last sample outside 2 percent
let driver_up_last = vecmax(time * after_up * (abs(driver - driver_short) gt 0.02 * driver_short))
let driver_down_last = vecmax(time * after_down * (abs(driver - driver_long) gt 0.02 * driver_long))
let output_up_last = vecmax(time * after_up * (abs(output - output_short) gt 0.02 * output_short))
let output_down_last = vecmax(time * after_down * (abs(output - output_long) gt 0.02 * output_long))
let driver_up = 1e9 * (driver_up_last - 20n) * (driver_up_last gt 20n)
let driver_down = 1e9 * (driver_down_last - 220n) * (driver_down_last gt 220n)
let output_up = 1e9 * (output_up_last - 20n) * (output_up_last gt 20n)
let output_down = 1e9 * (output_down_last - 220n) * (output_down_last gt 220n)
let driver_ratio = driver_short / driver_long
let output_ratio = output_short / output_long

* report
echo "driver: long $&driver_long A, short $&driver_short A"
echo "output stage: long $&output_long A, short $&output_short A"
echo "driver, long to short"
echo "settle_ns = $&driver_up"
echo "driver, short to long"
echo "settle_ns = $&driver_down"
echo "output stage, long to short"
echo "settle_ns = $&output_up"
echo "output stage, short to long"
echo "settle_ns = $&output_down"
echo "driver"
echo "short_to_long_ratio = $&driver_ratio"
echo "output stage"
echo "short_to_long_ratio = $&output_ratio"
quit 0
.endc
.end
