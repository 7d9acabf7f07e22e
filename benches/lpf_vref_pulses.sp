* lpf reference under the pump pulses at 100 MHz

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

* vint starts on the middle tap
vpre pre_mid 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* reference behind 50 ohm, edges at 1 ns + k * 10 ns
vclock refsource 0 pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
rref refsource ref 50

* divider edges in step with the reference, then 1 ns late for ten cycles and later 1 ns early for ten
vkick kick 0 pwl(0 0 300n 0 300.1n 0.1 400n 0.1 400.1n 0 600n 0 600.1n -0.1 700n -0.1 700.1n 0)
bdiv divsource 0 v = vdd/2*(1 + tanh(30*sin(6.283185307*(1e8*(time - 1n - 0.04n) - v(kick)))))
rdiv divsource div 50

.options method=trap

.control
set num_threads=1

* vref at the end of every reference cycle, clear of the pump pulses
tran 10n 900n 0 20p
linearize v(xlpf.vref)
let sample = v(xlpf.vref)
let index = vector(length(sample))

* wander at rest before the kicks, and the largest step that they leave
let vref_wander_mv = 1000 * (vecmax(sample[10,30]) - vecmin(sample[10,30]))
let vref_kick_mv = 1000 * vecmax(abs(sample[30,90] - sample[90]))

* settling to 0.5 mV after each kick, counted from its last late or early cycle
let late = sample[40,59]
let late_final = mean(sample[50,59])
let late_settle = 10n * vecmax((abs(late - late_final) gt 0.5m) * (index[0,19] + 1))
let early = sample[70,90]
let early_final = mean(sample[80,90])
let early_settle = 10n * vecmax((abs(early - early_final) gt 0.5m) * (index[0,20] + 1))
let vref_settle_ns = 1e9 * late_settle
if early_settle gt late_settle
  let vref_settle_ns = 1e9 * early_settle
end
print vref_wander_mv vref_kick_mv vref_settle_ns
.endc

.end
