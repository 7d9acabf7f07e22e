* lpf preset settling within the sequencer's hold

vdda vdda 0 {vdd}
vbias_supply bias_supply 0 {vdd}

xbias bias_supply 0 ib_cpi ib_cpp ibias bias
xlcpi ib_cpi ib_cpi bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2
xlcpp ib_cpp ib_cpp bias_supply bias_supply sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2

xlpf vdda 0 ibias vint vpf vprop pre_lo pre_mid pre_hi lpf

* off devices for the junctions of the pump outputs
xcpi_up vint vdda vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
xcpi_dn vint 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xcpp_up vpf vdda vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
xcpp_dn vpf 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
cwire_vint vint 0 20f
cwire_vpf vpf 0 20f

* kit switches that put vint on a rail before each preset, then let go
xpull_dn vint pull_dn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1
xpull_up vint pull_up_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2

* six slots of 700 ns: lo from vdda and from 0, hi from 0 and from vdda, mid from 0 and from vdda
* each slot pulls vint to its rail for 200 ns, then holds its preset for 320 ns
vpull_dn pull_dn_s 0 pwl(0 0 700n 0 700.1n {vdd} 900n {vdd} 900.1n 0
+ 1400n 0 1400.1n {vdd} 1600n {vdd} 1600.1n 0 2800n 0 2800.1n {vdd} 3000n {vdd} 3000.1n 0)
vpull_up pull_up_s 0 pwl(0 0 200n 0 200.1n {vdd}
+ 2100n {vdd} 2100.1n 0 2300n 0 2300.1n {vdd} 3500n {vdd} 3500.1n 0 3700n 0 3700.1n {vdd})
rpull_dn pull_dn_s pull_dn 200
rpull_up pull_up_s pull_up_b 200

* presets from the logic, 100 ps edges behind 200 ohm, each held 320 ns
vpre_lo pre_lo_s 0 pwl(0 0 201n 0 201.1n {vdd} 521n {vdd} 521.1n 0
+ 901n 0 901.1n {vdd} 1221n {vdd} 1221.1n 0)
vpre_hi pre_hi_s 0 pwl(0 0 1601n 0 1601.1n {vdd} 1921n {vdd} 1921.1n 0
+ 2301n 0 2301.1n {vdd} 2621n {vdd} 2621.1n 0)
vpre_mid pre_mid_s 0 pwl(0 0 3001n 0 3001.1n {vdd} 3321n {vdd} 3321.1n 0
+ 3701n 0 3701.1n {vdd} 4021n {vdd} 4021.1n 0)
rpre_mid pre_mid_s pre_mid 200
rpre_lo pre_lo_s pre_lo 200
rpre_hi pre_hi_s pre_hi 200
cpre_mid pre_mid 0 20f
cpre_lo pre_lo 0 20f
cpre_hi pre_hi 0 20f

.options method=trap
.tran 0.2n 5.1u 0 0.5n

.control
set num_threads=1
run

* error at the end of each hold, 0.5 ns before the preset falls, against its share of vdda
let top = v(vdda)
let share_mid = 100 * abs(v(vint) / (0.5 * top) - 1)
let share_lo = 100 * abs(v(vint) / (0.3 * top) - 1)
let share_hi = 100 * abs(v(vint) / (0.7 * top) - 1)
meas tran lo_from_high_pct find share_lo at=520.5n
meas tran lo_from_low_pct find share_lo at=1220.5n
meas tran hi_from_low_pct find share_hi at=1920.5n
meas tran hi_from_high_pct find share_hi at=2620.5n
meas tran mid_from_low_pct find share_mid at=3320.5n
meas tran mid_from_high_pct find share_mid at=4020.5n

* distance from its rail at the end of each pull
let from_low = abs(v(vint))
let from_high = abs(top - v(vint))
meas tran pull_lo_high find from_high at=199n
meas tran pull_lo_low find from_low at=899n
meas tran pull_hi_low find from_low at=1599n
meas tran pull_hi_high find from_high at=2299n
meas tran pull_mid_low find from_low at=2999n
meas tran pull_mid_high find from_high at=3699n
compose pulls values $&pull_mid_low $&pull_mid_high $&pull_lo_high $&pull_lo_low $&pull_hi_low $&pull_hi_high
let start_error_mv = 1000 * vecmax(pulls)

compose errors values $&mid_from_low_pct $&mid_from_high_pct $&lo_from_high_pct $&lo_from_low_pct $&hi_from_low_pct $&hi_from_high_pct
let preset_error_pct = vecmax(errors)

* step at the last release and the drift in the microsecond after it
meas tran held find v(vint) at=4020.5n
meas tran released find v(vint) at=4041n
meas tran drifted find v(vint) at=5041n
let release_step_mv = 1000 * (released - held)
let drift_mv_per_us = 1000 * (drifted - released)
print start_error_mv release_step_mv drift_mv_per_us
print preset_error_pct
.endc

.end
