* lpf reference buffer loop gain with its real load

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdda_lpf vdda_lpf 0 {vdd}

xbias vdda 0 ib_cpi ib_cpp ibias bias
xpfd vddd 0 ref div vddd 0 0 up upb dn dnb upi upib dni dnib pfd
xcpi vdda 0 upi upib dni dnib ib_cpi vint cp_i
xcpp vdda 0 up upb dn dnb ib_cpp ip0 ip1 ip2 ip3 vpf cp_p
xlpf vdda_lpf 0 ibias vint vpf vprop 0 pre_mid 0 lpf

* cp_p at code 5, the design point
vip0 ip0 0 {vdd}
vip1 ip1 0 0
vip2 ip2 0 {vdd}
vip3 ip3 0 0

* dc load on vpf, positive when the reference sources it through R_P
iload vpf 0 dc 0

* the buffer copies vmid onto vref, so vref / (vmid - vref) is its loop gain with the real load
iprobe 0 xlpf.vmid dc 0 ac 1u

* detector idle, so both pumps are off, and vint on the middle tap
vclock ref 0 0
vdivider div 0 0
vpre pre_mid 0 {vdd}

.options method=trap

.control
set num_threads=1

* loop gain at rest and under the calibration's loads
* vectors made before the first analysis live in the const plot and keep their values across the runs
let worst = 180
let seen = 0
let rest_crossover = 0
let rest_margin = 0
foreach load 0 -2u 2u -40u 40u -120u 120u
  alter iload dc=$load
  op
  ac dec 40 1k 2g
  let gain = v(xlpf.vref) / (v(xlpf.vmid) - v(xlpf.vref))
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac crossover when gain_db=0
  meas ac phase_at_crossover find phase when gain_db=0
  let margin = 180 + phase_at_crossover
  if seen eq 0
    let rest_crossover = crossover
    let rest_margin = margin
  end
  if margin lt worst
    let worst = margin
  end
  let seen = seen + 1
end
let vref_crossover_mhz = rest_crossover / 1e6
let vref_rest_margin_deg = rest_margin
let vref_margin_deg = worst
if seen lt 7
  unlet vref_margin_deg
end
print vref_crossover_mhz vref_rest_margin_deg vref_margin_deg
.endc

.end
