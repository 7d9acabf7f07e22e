* bias start-up on a supply ramp

.param tramp=1u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdda 10

xbias vdda 0 ib_cpi ib_cpp ib_lpf bias

* pump-side diode loads
* the currents are read across 1 kohm sense resistors, because a voltage
* source's current carries trapezoidal ringing from the ramp for many us
rcpi vdda scpi 1k
xlcpi ib_cpi ib_cpi scpi scpi sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2
rcpp vdda scpp 1k
xlcpp ib_cpp ib_cpp scpp scpp sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2
rlpf vdda slpf 1k
xllpf ib_lpf ib_lpf slpf slpf sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2

* wire estimates to the pumps and the filter
cwcpi ib_cpi 0 20f
cwcpp ib_cpp 0 20f
cwlpf ib_lpf 0 20f

.options method=trap
.tran 2n {tramp + 11u} 0 2n

.control
set num_threads=1
run

* start_us counts from the start of the supply's rise (the last sample below
* 0.1 % of its final value) to the last sample of any output outside 5 % of
* that output's final value. An output that ends below 1 uA counts as never
* settled.
let top = v(supply)[length(time) - 1]
let rise = vecmin(time + 1 * (v(supply) lt 0.9999 * top))
let begin = vecmax(time * (v(supply) lt 0.001 * top) * (time lt rise))
let late = 0
let seen = 0
foreach name scpi scpp slpf
  unlet current final outside last
  let current = (v(vdda) - v($name)) / 1k
  let final = current[length(current) - 1]
  let outside = (abs(current - final) gt 0.05 * abs(final)) + (abs(final) lt 1u)
  let last = vecmax(time * outside)
  let seen = seen + 1 + 0 * last
  if last gt late
    let late = last
  end
end

* a failed let keeps no old value here, so a missing output prints no figure
if seen lt 3
  unlet late
end
let start_us = 1e6 * (late - begin) * (late gt begin) + 0
let iref_ua = 1e3 * (v(vdda) - v(scpi))[length(time) - 1]
print start_us
print iref_ua
.endc

.end
